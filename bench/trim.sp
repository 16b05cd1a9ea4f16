outskew comparator trim code sweep on taps 1, 8 and 15

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* clk falls at 1 ns and every 10 ns after, and rises 5 ns later
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclock clk vbias phi phib clkc stop vdd vss outskew_clockgen

* BIAS
* refn and tap 4, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias

* TRIM PINS
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* TAP 1
vinsrc1 vinsrc1 0 0.788
rin1 vinsrc1 vin1 1k
vref1 vref1 0 0.788
xdut1 vin1 vref1 clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout1 vdd vss outskew_comparator
xload1 clkc dout1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1

* TAP 8
vinsrc8 vinsrc8 0 0.9
rin8 vinsrc8 vin8 1k
vref8 vref8 0 0.9
xdut8 vin8 vref8 clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout8 vdd vss outskew_comparator
xload8 clkc dout8 vss vss vdd vdd q8 sky130_fd_sc_hd__dfxtp_1

* TAP 15
vinsrc15 vinsrc15 0 1.012
rin15 vinsrc15 vin15 1k
vref15 vref15 0 1.012
xdut15 vin15 vref15 clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout15 vdd vss outskew_comparator
xload15 clkc dout15 vss vss vdd vdd q15 sky130_fd_sc_hd__dfxtp_1

* SOLVER
* The series nodes of the MIM units have no DC path, so every node gets 1 TOhm to ground for the
* operating point. It moves X by under 1 uV in an evaluation. Steps are held to 20 ps: at 0.1 ns and
* reltol 3e-4, five bisections in a row of one comparator on tap 8 at slow_cold spread over 2.1 mV,
* and at 20 ps they agreed exactly.
.options gminsteps=0 klu rshunt=1e12 reltol=3e-4

.control
save v(dout1) v(dout8) v(dout15)
let supply = @vdd[dc]
compose tap values 0.788 0.9 1.012

* codes -8 to 7 in order, two's complement bits
compose bit0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose bit3 values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let codes = 16

* SEARCH SETTINGS
* The first code is bisected over +-100 mV in 12 probes. Every later code starts from the trip point
* of the code below it and is bisected over 1.0 to 5.0 mV above it in 7 probes, so each trip point is
* known to 0.03 mV. A search whose interval still touches an end of its window is repeated over
* +-100 mV, because its trip point lies outside. The window reaches 5 mV because steps of up to
* 4.4 mV at slow_cold sent most codes to the repeat, 270 probes against 102 at tt.
let wide_low = -0.100
let wide_high = 0.100
let wide_probes = 12
let narrow_below = 0.0010
let narrow_above = 0.0050
let narrow_probes = 7

* CLOCK PERIODS
* The run pauses 6 ns after each falling clk edge, 1 ns into precharge, where the hold latch shows
* the decision just made. The next probe's inputs and trim pins are set there.
let period = 10e-9
let pause = 7e-9
let limit = 3000e-9
let settling = 2
let cycle = 0
let when = 0
let probes = 0

let trip1 = vector(16)
let trip8 = vector(16)
let trip15 = vector(16)
let low = vector(3)
let high = vector(3)
let start_low = vector(3)
let start_high = vector(3)
let decided = vector(3)
let middle = 0
let count = 0
let halvings = 0
let code = 0
let previous = 0
let redo = 0
let value = 0
let last = 0
let second = pause + period
let k = 0

* WARM-UP
* A conversion on each side of the taps before the first probe, so that no probe follows the
* operating point.
alter vinsrc1 dc = 0.768
alter vinsrc8 dc = 0.88
alter vinsrc15 dc = 0.992
let when = pause
stop when time > $&when
tran 20p $&limit 0 20p
delete all
alter vinsrc1 dc = 0.808
alter vinsrc8 dc = 0.92
alter vinsrc15 dc = 1.032
let cycle = 1
let when = pause + cycle * period
stop when time > $&when
resume
delete all

* TRIP POINTS OF EVERY CODE
while code < codes
  let value = supply * bit0[$&code]
  alter vtrim0 dc = $&value
  let value = supply * bit1[$&code]
  alter vtrim1 dc = $&value
  let value = supply * bit2[$&code]
  alter vtrim2 dc = $&value
  let value = supply * bit3[$&code]
  alter vtrim3 dc = $&value

  * SETTLING
  * A code change moves the far plates of the units that change side by a full supply, which kicks
  * X by up to 0.15 V. Two conversions pass before the first probe, so that the reset has brought X
  * back to vreset.
  let count = 0
  while count < settling
    let cycle = cycle + 1
    let when = pause + cycle * period
    stop when time > $&when
    resume
    delete all
    let count = count + 1
  end

  let previous = code - 1
  let redo = 1
  if code = 0
    let redo = 2
  end
  while redo > 0
    if redo = 2
      let halvings = wide_probes
      let low = wide_low + 0 * low
      let high = wide_high + 0 * high
    else
      let halvings = narrow_probes
      let low[0] = trip1[$&previous] / 1000 + narrow_below
      let low[1] = trip8[$&previous] / 1000 + narrow_below
      let low[2] = trip15[$&previous] / 1000 + narrow_below
      let high = low - narrow_below + narrow_above
    end
    let start_low = low
    let start_high = high
    let count = 0
    while count < halvings
      let value = tap[0] + (low[0] + high[0]) / 2
      alter vinsrc1 dc = $&value
      let value = tap[1] + (low[1] + high[1]) / 2
      alter vinsrc8 dc = $&value
      let value = tap[2] + (low[2] + high[2]) / 2
      alter vinsrc15 dc = $&value
      let cycle = cycle + 1
      let when = pause + cycle * period
      stop when time > $&when
      resume
      delete all
      let probes = probes + 1
      let last = length(time) - 1
      let decided[0] = v(dout1)[$&last]
      let decided[1] = v(dout8)[$&last]
      let decided[2] = v(dout15)[$&last]
      let k = 0
      while k < 3
        let middle = (low[$&k] + high[$&k]) / 2
        if decided[$&k] > supply / 2
          let high[$&k] = middle
        else
          let low[$&k] = middle
        end
        let k = k + 1
      end
      let count = count + 1
    end
    if redo = 2
      let redo = 0
    else
      let redo = 0
      let k = 0
      while k < 3
        if low[$&k] = start_low[$&k] | high[$&k] = start_high[$&k]
          let redo = 2
        end
        let k = k + 1
      end
    end
  end
  let trip1[$&code] = 1000 * (low[0] + high[0]) / 2
  let trip8[$&code] = 1000 * (low[1] + high[1]) / 2
  let trip15[$&code] = 1000 * (low[2] + high[2]) / 2
  let code = code + 1
end

* FRESH OPERATING POINT
* Code 0 on tap 8 again, each probe two conversions of its own from an operating point at one input,
* read at the second, so that the difference shows what the conversions before a probe leave in the
* comparator. The first conversion after an operating point decides high for any input within a few
* mV, because its X nodes start from the operating point and not from a reset.
let value = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
let low[1] = trip8[8] / 1000 - 0.004
let high[1] = trip8[8] / 1000 + 0.004
let count = 0
while count < 8
  let value = tap[1] + (low[1] + high[1]) / 2
  alter vinsrc8 dc = $&value
  tran 20p $&second 0 20p
  let last = length(time) - 1
  let middle = (low[1] + high[1]) / 2
  if v(dout8)[$&last] > supply / 2
    let high[1] = middle
  else
    let low[1] = middle
  end
  destroy all
  let count = count + 1
end
let fresh_op_difference = abs(1000 * (low[1] + high[1]) / 2 - trip8[8])

* SPANS AND STEPS OF EACH TAP
let negative = vector(3)
let positive = vector(3)
let smallest = vector(3)
let largest = vector(3)
let size = 0
let next = 0
let k = 0
while k < 3
  if k = 0
    let trip = trip1
  end
  if k = 1
    let trip = trip8
  end
  if k = 2
    let trip = trip15
  end
  let negative[$&k] = trip[8] - trip[0]
  let positive[$&k] = trip[15] - trip[8]
  let smallest[$&k] = trip[1] - trip[0]
  let largest[$&k] = trip[1] - trip[0]
  let code = 1
  while code < 15
    let next = code + 1
    let size = trip[$&next] - trip[$&code]
    if size < smallest[$&k]
      let smallest[$&k] = size
    end
    if size > largest[$&k]
      let largest[$&k] = size
    end
    let code = code + 1
  end
  let k = k + 1
end

* FIGURES
* worst of the three taps, then each tap
let span_negative = vecmin(negative)
let span_positive = vecmin(positive)
let step_min = vecmin(smallest)
let step_max = vecmax(largest)
print trip1 trip8 trip15
echo "span_negative_mv = $&span_negative"
echo "span_positive_mv = $&span_positive"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "fresh_op_difference_mv = $&fresh_op_difference"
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
echo "probes = $&probes"
.endc
.end
