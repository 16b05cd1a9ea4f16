Outskew kickback: mid-ladder tap against a quiet twin ladder, input at both window ends
.include $ROOT/bench/converter.inc
.include $ROOT/bench/encoder_loads.inc

* CLOCK
* falls (sampling instant) at 2 ns + k*10 ns, rises at 7 ns + k*10 ns
vclk clksrc 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* INPUT
* four conversions at the bottom of the window, then four at the top, applied as each track phase begins
vsrc vsrc 0 pwl(0 0.772 37.1n 0.772 37.2n 1.028)
rvin vsrc vin 1k

* QUIET TWIN LADDER
* the same segments with nothing on their taps, fed from the reference sources through their own 2 Ohm
.subckt quiet_segment hi lo
xstrip1 hi lo 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xstrip2 hi lo 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xstrip3 hi lo 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xstrip4 hi lo 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
.ends
xquiet1 q1 qrefn quiet_segment
xquiet2 q2 q1 quiet_segment
xquiet3 q3 q2 quiet_segment
xquiet4 q4 q3 quiet_segment
xquiet5 q5 q4 quiet_segment
xquiet6 q6 q5 quiet_segment
xquiet7 q7 q6 quiet_segment
xquiet8 q8 q7 quiet_segment
xquiet9 q9 q8 quiet_segment
xquiet10 q10 q9 quiet_segment
xquiet11 q11 q10 quiet_segment
xquiet12 q12 q11 quiet_segment
xquiet13 q13 q12 quiet_segment
xquiet14 q14 q13 quiet_segment
xquiet15 q15 q14 quiet_segment
xquiet16 qrefp q15 quiet_segment
rqrefp refp_src qrefp 2
rqrefn refn_src qrefn 2

bdev dev 0 v = abs(v(xadc.tap8) - v(q8))
rdev dev 0 1meg

* RUN
* cycles 3 (input 0.772 V) and 7 (input 1.028 V), each from its sampling instant to the next
.tran 50p 83n
.save v(xadc.tap8) v(q8) v(dev)
.meas tran peak_low_v max v(dev) from=32n to=42n
.meas tran peak_high_v max v(dev) from=72n to=82n
.meas tran residual_low_v find v(dev) at=42n
.meas tran residual_high_v find v(dev) at=82n
.meas tran peak_low_mv param='peak_low_v*1e3'
.meas tran peak_high_mv param='peak_high_v*1e3'
.meas tran residual_low_mv param='residual_low_v*1e3'
.meas tran residual_high_mv param='residual_high_v*1e3'
.meas tran peak_mv param='max(peak_low_v, peak_high_v)*1e3'
.meas tran residual_mv param='max(residual_low_v, residual_high_v)*1e3'
.end
