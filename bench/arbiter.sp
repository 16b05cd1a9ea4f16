outskew arbiter preference, memory and hold

.param first=50p lead=0

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* SENSE NODE STAND-INS
* Smooth falls of a sense node at tt (0.9 to 0.22 of vdd in 1.2 ns), with 0.1 ns precharge edges, each
* driven through 1 kOhm. Smooth sources keep the two nodes' breakpoints from crowding the time step as
* the interval shrinks. Cycle 1 stores a decision (sref follows sin by first), cycle 2 is judged (sref
* follows sin by lead). Cycles 3 and 4 decide high and low and then stop, 50 ns in evaluation and 50 ns
* in precharge each, and run only in the last transient.
.param tfall=0.35n trise=0.03n
.func step(t, centre, width) {1/(1 + exp(min(60, (centre - t)/width)))}
.func rises(t) {step(t, 5.5n, trise) + step(t, 13n, trise) + step(t, 66n, trise) + step(t, 168n, trise)}
bsin sinsrc 0 v = vdd*(1 - step(time, 2n, tfall) - step(time, 8n, tfall) - step(time, 16n, tfall)
+ - step(time, 118n, tfall) + rises(time))
bsref srefsrc 0 v = vdd*(1 - step(time, 2n + first, tfall) - step(time, 8n + lead, tfall)
+ - step(time, 16.05n, tfall) - step(time, 117.95n, tfall) + rises(time))
rsin sinsrc sin 1k
rsref srefsrc sref 1k

* RESET LEVEL AND CLOCK
* clkc is high through each evaluation of the stand-ins, so the X nodes are reset between them
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias
vclkc clkc 0 pwl(0 0 1.4n 0 1.5n {vdd} 5.4n {vdd} 5.5n 0 7.4n 0 7.5n {vdd} 12.9n {vdd} 13n 0
+ 15.4n 0 15.5n {vdd} 65.9n {vdd} 66n 0 117.4n 0 117.5n {vdd} 167.9n {vdd} 168n 0)

* THRESHOLD BLOCKS AT ONE CODE
vcode0 code0 0 0
vcode3 code3 0 {vdd}
xthin sin ain code0 code0 code0 code3 vss clkc vreset vdd vss outskew_threshold
xthref sref aref code0 code0 code0 code3 vss clkc vreset vdd vss outskew_threshold

* ARBITER AND ITS LOAD
xdut ain aref dout vdd vss outskew_arbiter
xload vss dout vss vss vddc vddc q sky130_fd_sc_hd__dfxtp_1

.tran 1p 12n 0 2p

.control
let supply = 0
let low = 0
let high = 0
let step = 0
let middle = 0
let pass = 0
let interval = vector(2)

* BALANCE INTERVAL BY BISECTION, AFTER A HIGH AND AFTER A LOW DECISION
while pass < 2
  if pass = 0
    alterparam first = 50p
  else
    alterparam first = -50p
  end
  let low = -20e-12
  let high = 20e-12
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    alterparam lead = $&middle
    reset
    run
    meas tran supply find v(vdd) at=0.5n
    meas tran decided find v(dout) at=11.8n
    if decided > supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let middle = (low + high) / 2
  alterparam lead = $&middle
  reset
  run
  meas tran supply find v(vdd) at=0.5n
  let half = supply / 2
  meas tran tain when v(ain)=$&half rise=2
  meas tran taref when v(aref)=$&half rise=2
  let interval[pass] = taref - tain
  let pass = pass + 1
end

* EDGES
let lowlevel = 0.1 * supply
let highlevel = 0.9 * supply
meas tran latchrise trig v(xdut.setin) val=$&lowlevel rise=2 targ v(xdut.setin) val=$&highlevel rise=2
meas tran inputrise trig v(ain) val=$&lowlevel rise=2 targ v(ain) val=$&highlevel rise=2
let latch_edge = 1e12 * latchrise
let input_edge = 1e12 * inputrise
set latch_edge = $&latch_edge
set input_edge = $&input_edge

* HOLD THROUGH A STOPPED CLOCK
* Only levels are read from this run, so its step may reach 20 ps, where the 2 ps of the races above
* had made it cost as much as all the bisections together. It starts a plot of its own, so the edges
* above are kept as variables.
tran 2p 220n 0 20p
meas tran supply find v(vdd) at=0.5n
meas tran highstart find v(dout) at=18n
meas tran highmin min v(dout) from=18n to=117n
meas tran lowstart find v(dout) at=121n
meas tran lowmax max v(dout) from=121n to=220n
let hold_errors = 0
if highstart < 0.9 * supply
  let hold_errors = hold_errors + 1
end
if highmin < 0.9 * supply
  let hold_errors = hold_errors + 1
end
if lowstart > 0.1 * supply
  let hold_errors = hold_errors + 1
end
if lowmax > 0.1 * supply
  let hold_errors = hold_errors + 1
end

* Figures are rounded to 0.001 ps, well below the bisection's 0.01 ps.
let preference_signed = floor(1e15 * (interval[0] + interval[1]) / 2 + 0.5) / 1000
let memory_signed = floor(1e15 * (interval[0] - interval[1]) + 0.5) / 1000
let preference = abs(preference_signed)
let memory = abs(memory_signed)
let after_high = floor(1e15 * interval[0] + 0.5) / 1000
let after_low = floor(1e15 * interval[1] + 0.5) / 1000
echo "balance_after_high_ps = $&after_high"
echo "balance_after_low_ps = $&after_low"
echo "preference_signed_ps = $&preference_signed"
echo "memory_signed_ps = $&memory_signed"
echo "preference_ps = $&preference"
echo "memory_ps = $&memory"
echo "latch_edge_ps = $latch_edge"
echo "input_edge_ps = $input_edge"
echo "hold_errors = $&hold_errors"
.endc
.end
