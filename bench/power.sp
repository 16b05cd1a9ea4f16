Outskew power: thirty conversions spread over the window at 100 MS/s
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
* two warm-up conversions, then thirty levels 8.5 mV apart from 0.776 V, each applied as its track phase begins
.param period=10n tedge=100p
.func level(n) {0.776 + 8.5m*max(0, min(29, n-2))}
.func index(t) {floor((t + 2.9n)/period)}
.func frac(t) {(t + 2.9n)/period - index(t)}
bvin vsrc 0 v = level(index(time)-1) + (level(index(time)) - level(index(time)-1))*min(1, frac(time)*period/tedge)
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

* RUN
* average over the thirty whole cycles from the third sampling instant
.tran 20p 323n 0 0.2n
.save i(vdd) v(vin)
.meas tran supply_a avg i(vdd) from=22n to=322n
.meas tran supply_mw param='-supply_a*vdd*1e3'
.end
