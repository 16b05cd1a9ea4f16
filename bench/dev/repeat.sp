repeated one-transient bisections of one comparator on tap 8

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

* COMPARATOR ON TAP 1
* tap 1 has the least time gain
vinsrc vinsrc 0 0.9
rin vinsrc vin 1k
vref vref 0 0.9
xdut vin vref clkc stop vbias vcas vreset vss vss vss vss dout vdd vss outskew_comparator
xload clkc dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1

* SOLVER
* The series nodes of the MIM units have no DC path, so every node gets 1 TOhm to ground for the
* operating point. At the default reltol a trip point moved by up to 0.7 mV between searches.
.options gminsteps=0 klu rshunt=1e12 reltol=3e-4

.control
save v(dout)
let supply = @vdd[dc]
let tap = 0.9

* SEARCH SETTINGS
* eleven halvings of +-64 mV leave the trip point within 0.06 mV
let low = -0.008
let high = 0.008
let probes = 9
let rounds = 0

* CLOCK PERIODS
* The run pauses 1 ns into each precharge, where the hold latch shows the decision just made, and
* the next probe's input is set there.
let period = 10e-9
let pause = 7e-9
let limit = 600e-9
let cycle = 0
let when = 0
let value = 0
let middle = 0
let last = 0
let count = 0

* WARM-UP
* one conversion on each side of the tap, so that no probe follows the operating point
alter vinsrc dc = 0.768
let when = pause
stop when time > $&when
tran 20p $&limit 0 0.1n
delete all
alter vinsrc dc = 0.808
let cycle = 1
let when = pause + cycle * period
stop when time > $&when
resume
delete all

* TRIP POINT BY BISECTION, FIVE TIMES
while rounds < 5
let low = -0.008
let high = 0.008
let count = 0
while count < probes
  let middle = (low + high) / 2
  let value = tap + middle
  alter vinsrc dc = $&value
  let cycle = cycle + 1
  let when = pause + cycle * period
  stop when time > $&when
  resume
  delete all
  let last = length(time) - 1
  if v(dout)[$&last] > supply / 2
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let offset = 1000 * (low + high) / 2
echo "round $&rounds trip_mv $&offset"
let rounds = rounds + 1
end
.endc
.end
