Outskew kickback: mid-ladder tap against a quiet twin ladder, input at both window ends
.include $ROOT/netlist/outskew_adc.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2

* TRIM AT CENTRE CODE
vtrim trim 0 0

* CLOCK
* falls (sampling instant) at 2 ns + k*10 ns, rises at 7 ns + k*10 ns
vclk clksrc 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* INPUT
* four conversions at the bottom of the window, then four at the top, applied as each track phase begins
vsrc vsrc 0 pwl(0 0.772 37.1n 0.772 37.2n 1.028)
rvin vsrc vin 1k

* CONVERTER
xadc vin refp refn clk
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 outskew_adc

* ENCODER INPUT LOADS
* one kit inverter a bit, on its own supply so the power figure stays the converter's
xload1 d1 0 0 vload vload nc1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vload vload nc2 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vload vload nc3 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vload vload nc4 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vload vload nc5 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vload vload nc6 sky130_fd_sc_hd__inv_1
xload7 d7 0 0 vload vload nc7 sky130_fd_sc_hd__inv_1
xload8 d8 0 0 vload vload nc8 sky130_fd_sc_hd__inv_1
xload9 d9 0 0 vload vload nc9 sky130_fd_sc_hd__inv_1
xload10 d10 0 0 vload vload nc10 sky130_fd_sc_hd__inv_1
xload11 d11 0 0 vload vload nc11 sky130_fd_sc_hd__inv_1
xload12 d12 0 0 vload vload nc12 sky130_fd_sc_hd__inv_1
xload13 d13 0 0 vload vload nc13 sky130_fd_sc_hd__inv_1
xload14 d14 0 0 vload vload nc14 sky130_fd_sc_hd__inv_1
xload15 d15 0 0 vload vload nc15 sky130_fd_sc_hd__inv_1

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
