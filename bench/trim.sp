outskew comparator trim code sweep on taps 1, 8 and 15

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.6n 10n)

* TRIM PINS
* Each pin follows the supply times a gain of 0 or 1 set from the loop.
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0

* TAIL BIAS
* across the bottom four LSBs of the window, refn to tap 4, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vdd vss outskew_bias

* TAP 1
rclk1 clksrc clkin1 50
xclkbuf1 clkin1 vss vss vddc vddc clkc1 sky130_fd_sc_hd__buf_2
vinsrc1 vinsrc1 0 dc 0.788
rin1 vinsrc1 vin1 1k
vref1 vref1 0 0.788
xdut1 vin1 vref1 clkc1 vbias t0 t1 t2 t3 dout1 vdd vss outskew_comparator
xload1 clkc1 dout1 vss vss vddc vddc q1 sky130_fd_sc_hd__dfxtp_1

* TAP 8
rclk8 clksrc clkin8 50
xclkbuf8 clkin8 vss vss vddc vddc clkc8 sky130_fd_sc_hd__buf_2
vinsrc8 vinsrc8 0 dc 0.9
rin8 vinsrc8 vin8 1k
vref8 vref8 0 0.9
xdut8 vin8 vref8 clkc8 vbias t0 t1 t2 t3 dout8 vdd vss outskew_comparator
xload8 clkc8 dout8 vss vss vddc vddc q8 sky130_fd_sc_hd__dfxtp_1

* TAP 15
rclk15 clksrc clkin15 50
xclkbuf15 clkin15 vss vss vddc vddc clkc15 sky130_fd_sc_hd__buf_2
vinsrc15 vinsrc15 0 dc 1.012
rin15 vinsrc15 vin15 1k
vref15 vref15 0 1.012
xdut15 vin15 vref15 clkc15 vbias t0 t1 t2 t3 dout15 vdd vss outskew_comparator
xload15 clkc15 dout15 vss vss vddc vddc q15 sky130_fd_sc_hd__dfxtp_1

* One evaluation from precharge. The hold latch keeps the decision after clkc falls, so it is read in
* precharge, where the slowest corner has long decided.
.tran 20p 7n

* SOLVER
* Source stepping finds each probe's operating point at once, where gmin stepping failed first, and
* with KLU as well a probe takes less than half the CPU time it took with neither.
.options gminsteps=0 klu

.control
* codes -8 to 7 in order, two's complement bits
compose bit0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose bit3 values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let trip1 = vector(16)
let trip8 = vector(16)
let trip15 = vector(16)
let index = 0
let step = 0

* TRIP POINTS
* eleven halvings of +-100 mV leave every trip point within 0.05 mV
let low1 = 0
let high1 = 0
let low8 = 0
let high8 = 0
let low15 = 0
let high15 = 0
let middle1 = 0
let middle8 = 0
let middle15 = 0
let level1 = 0
let level8 = 0
let level15 = 0

* TRIP POINTS OF EVERY CODE, ALL TAPS IN ONE BISECTION
while index < 16
  let gain0 = bit0[$&index]
  let gain1 = bit1[$&index]
  let gain2 = bit2[$&index]
  let gain3 = bit3[$&index]
  let low1 = -0.100
  let high1 = 0.100
  let low8 = -0.100
  let high8 = 0.100
  let low15 = -0.100
  let high15 = 0.100
  let step = 0
  while step < 11
    let middle1 = (low1 + high1) / 2
    let middle8 = (low8 + high8) / 2
    let middle15 = (low15 + high15) / 2
    let level1 = 0.788 + middle1
    let level8 = 0.9 + middle8
    let level15 = 1.012 + middle15
    reset
    alter et0 gain = gain0
    alter et1 gain = gain1
    alter et2 gain = gain2
    alter et3 gain = gain3
    alter vinsrc1 dc = level1
    alter vinsrc8 dc = level8
    alter vinsrc15 dc = level15
    run
    meas tran supply find v(vdd) at=0.5n
    meas tran decided1 find v(dout1) at=6.9n
    meas tran decided8 find v(dout8) at=6.9n
    meas tran decided15 find v(dout15) at=6.9n
    if decided1 > supply / 2
      let high1 = middle1
    else
      let low1 = middle1
    end
    if decided8 > supply / 2
      let high8 = middle8
    else
      let low8 = middle8
    end
    if decided15 > supply / 2
      let high15 = middle15
    else
      let low15 = middle15
    end
    let step = step + 1
  end
  let trip1[$&index] = 1000 * (low1 + high1) / 2
  let trip8[$&index] = 1000 * (low8 + high8) / 2
  let trip15[$&index] = 1000 * (low15 + high15) / 2
  let index = index + 1
end

* SPANS AND STEPS OF EACH TAP
let negative = vector(3)
let positive = vector(3)
let smallest = vector(3)
let largest = vector(3)
let tap = 0
let size = 0
let next = 0
while tap < 3
  if tap = 0
    let trip = trip1
  end
  if tap = 1
    let trip = trip8
  end
  if tap = 2
    let trip = trip15
  end
  let negative[$&tap] = abs(trip[0] - trip[8])
  let positive[$&tap] = trip[15] - trip[8]
  let smallest[$&tap] = trip[1] - trip[0]
  let largest[$&tap] = trip[1] - trip[0]
  let index = 1
  while index < 15
    let next = index + 1
    let size = trip[$&next] - trip[$&index]
    if size < smallest[$&tap]
      let smallest[$&tap] = size
    end
    if size > largest[$&tap]
      let largest[$&tap] = size
    end
    let index = index + 1
  end
  let tap = tap + 1
end

* WORST OF THE THREE TAPS
let span_negative = vecmin(negative)
let span_positive = vecmin(positive)
let step_min = vecmin(smallest)
let step_max = vecmax(largest)
print trip1 trip8 trip15
let value = negative[0]
echo "span_negative_tap1_mv = $&value"
let value = negative[1]
echo "span_negative_tap8_mv = $&value"
let value = negative[2]
echo "span_negative_tap15_mv = $&value"
let value = positive[0]
echo "span_positive_tap1_mv = $&value"
let value = positive[1]
echo "span_positive_tap8_mv = $&value"
let value = positive[2]
echo "span_positive_tap15_mv = $&value"
let value = smallest[0]
echo "step_min_tap1_mv = $&value"
let value = smallest[1]
echo "step_min_tap8_mv = $&value"
let value = smallest[2]
echo "step_min_tap15_mv = $&value"
let value = largest[0]
echo "step_max_tap1_mv = $&value"
let value = largest[1]
echo "step_max_tap8_mv = $&value"
let value = largest[2]
echo "step_max_tap15_mv = $&value"
echo "span_negative_mv = $&span_negative"
echo "span_positive_mv = $&span_positive"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
.endc
.end
