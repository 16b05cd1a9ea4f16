* START-UP AND KICK MEASURES
* Read after a run that ends at runend, with the supply's ramp ending at 1 us. vbias is read 0.9 ns
* after a 10 ns boundary, before clkc rises, in the last three cycles.
.control
let settleband = 0.01
let rampend = 1u
let driftband = 0.1
let tbefore = runend - 29.1n
let tafter = runend - 19.1n
let tfinal = runend - 9.1n
meas tran before find v(vbias) at=$&tbefore
meas tran after find v(vbias) at=$&tafter
meas tran vfinal find v(vbias) at=$&tfinal
let tearlier = tbefore - 200n
meas tran earlier find v(vbias) at=$&tearlier
meas tran highest max v(vbias) from=$&tbefore to=$&tafter
meas tran lowest min v(vbias) from=$&tbefore to=$&tafter
let final = vfinal
let kick = 1000 * max(highest - before, before - lowest)
let settled = 1000 * abs(after - before)

* last time vbias is outside 1 % of its final value, counted from the end of the supply ramp
let outside = abs(v(vbias) - final) gt settleband * final
let lastout = vecmax(outside * time)
let startup = (lastout - rampend) * 1e9
echo "vbias_final_v = $&final"
echo "kick_mv = $&kick"
echo "settled_mv = $&settled"

* The final value is the one at the end of the run, so a start-up is only read once vbias has stopped
* moving. One that still drifts by a tenth of the band over the last
* 200 ns gives no figure, and the bench fails.
let drift = abs(before - earlier)
let driftlimit = driftband * settleband * final
let drift_mv = 1000 * drift
echo "drift_mv = $&drift_mv"
if drift < driftlimit
  echo "startup_ns = $&startup"
else
  echo "vbias still moving at the end of the run"
end
.endc
