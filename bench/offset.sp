outskew comparator offset at trim code 0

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

* TRIM CODE 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

* TAIL BIAS
* across the bottom four LSBs of the window, refn to tap 4, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vdd vss outskew_bias

* COMPARATOR AND ITS LOAD
xdut vin vref clkc vbias t0 t1 t2 t3 dout vdd vss outskew_comparator
xload clkc dout vss vss vddc vddc q sky130_fd_sc_hd__dfxtp_1

.tran 20p 16n
.options gminsteps=0 klu

* TRIP POINT BY BISECTION
* ten halvings of +-40 mV leave it within 0.04 mV
.control
let low = -0.040
let high = 0.040
let step = 0
while step < 10
  let middle = (low + high) / 2
  let level = 0.9 + middle
  reset
  alter vinsrc dc = level
  run
  meas tran decided find v(dout) at=15.5n
  meas tran supply find v(vdd) at=0.5n
  meas tran reference find v(vref) at=0.5n
  if decided > supply / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = 1000 * ((low + high) / 2 + 0.9 - reference)
echo "offset_mv = $&offset"
.endc
.end
