outskew comparator trim code sweep

.param vref_level=0.9

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.6n 10n)
rclk clksrc clkin 50
xclkbuf clkin vss vss vddc vddc clkc sky130_fd_sc_hd__buf_2

* INPUTS
vinsrc vinsrc 0 dc 0.9
rin vinsrc vin 1k
vrefsrc vref 0 {vref_level}

* TRIM PINS
* Each pin follows the supply times a gain of 0 or 1 set from the loop.
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0

* COMPARATOR AND ITS LOAD
xdut vin vref clkc t0 t1 t2 t3 dout vdd vss outskew_comparator
xload clkc dout vss vss vddc vddc q sky130_fd_sc_hd__dfxtp_1

.tran 20p 16n

* TRIP POINT OF EVERY CODE BY BISECTION
.control
* codes -8 to 7 in order, two's complement bits
compose bit0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose bit3 values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let trip = vector(16)
let index = 0
let low = 0
let high = 0
let step = 0
let middle = 0
let level = 0
let next = 0
let size = 0
while index < 16
  let low = -0.100
  let high = 0.100
  let step = 0
  while step < 13
    let middle = (low + high) / 2
    let level = 0.9 + middle
    let gain0 = bit0[$&index]
    let gain1 = bit1[$&index]
    let gain2 = bit2[$&index]
    let gain3 = bit3[$&index]
    reset
    alter vinsrc dc = level
    alter et0 gain = gain0
    alter et1 gain = gain1
    alter et2 gain = gain2
    alter et3 gain = gain3
    run
    meas tran decided find v(dout) at=15.5n
    meas tran supply find v(vdd) at=0.5n
    if decided > supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip[$&index] = 1000 * (low + high) / 2
  let index = index + 1
end

let span_negative = abs(trip[0] - trip[8])
let span_positive = trip[15] - trip[8]
let step_min = trip[1] - trip[0]
let step_max = step_min
let index = 1
while index < 15
  let next = index + 1
  let size = trip[$&next] - trip[$&index]
  if size < step_min
    let step_min = size
  end
  if size > step_max
    let step_max = size
  end
  let index = index + 1
end
print trip
echo "span_negative_mv = $&span_negative"
echo "span_positive_mv = $&span_positive"
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
.endc
.end
