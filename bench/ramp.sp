Outskew ramp: 2 mV staircase through the converter, range, full-window step and clock stops
.include $ROOT/netlist/outskew_adc.spice

* SCHEDULE
* clk falls (sampling instant) at 2 ns + k*10 ns and rises at 7 ns + k*10 ns. Conversion k is read
* at that rise, and its input is applied 0.1 ns after the rise before, so it tracks for 4.9 ns.
* Conversions 0 and 1 warm up at 0.70 V; conversions 2 to 202 climb from 0.70 to 1.10 V.
.param period=10n nramp=201 vstart=0.70 vstep=2m tedge=100p
.param tramp_end={(nramp+2)*period-2.9n}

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
* Stops are forced while clk is already at the level held, so they add no edge of their own.
vclkp clkp 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
vstophigh stophigh 0 pwl(0 0 2067.5n 0 2067.501n 1 2121.5n 1 2121.501n 0)
vstoplow stoplow 0 pwl(0 0 2142.5n 0 2142.501n 1 2196.5n 1 2196.501n 0)
bclk clksrc 0 v = max(min(v(clkp), {vdd}*(1-v(stoplow))), {vdd}*v(stophigh))
rclk clksrc clk 50

* INPUT
* staircase during the ramp, then the tail levels below; 100 ps edges, driven through 1 kOhm
.func stairlevel(n) {vstart + vstep*max(0, n-2)}
.func stairindex(t) {floor((t + 2.9n)/period)}
.func stairfrac(t) {(t + 2.9n)/period - stairindex(t)}
vtail tail 0 pwl(0 1.10 2027.1n 1.10 2027.2n 0 2037.1n 0 2037.2n {vdd} 2047.1n {vdd} 2047.2n 0.772
+ 2057.1n 0.772 2057.2n 1.028 2067.1n 1.028 2067.2n 0.70 2127.1n 0.70 2127.2n 1.028
+ 2137.1n 1.028 2137.2n 0.70 2150n 0.70 2150.1n 1.028 2197.1n 1.028 2197.2n 0.908
+ 2207.1n 0.908 2207.2n 0.860)
bvin vsrc 0 v = time < tramp_end ?
+ stairlevel(stairindex(time)-1) + (stairlevel(stairindex(time)) - stairlevel(stairindex(time)-1))*min(1, stairfrac(time)*period/tedge)
+ : v(tail)
rvin vsrc vin 1k

* PHASE MARKER FOR THE POST SCRIPT
* 0 not judged, 1 ramp, 2 code checked against the sampled input, 3 outputs must hold during a clock stop,
* 4 as 2 and the settled error of the full-window step taken at its sampling instant
vphase phase 0 pwl(0 0 22.5n 0 22.501n 1 2032.5n 1 2032.501n 2 2062.5n 2 2062.501n 4 2068.5n 4 2068.501n 3
+ 2121.5n 3 2121.501n 0 2132.5n 0 2132.501n 2 2138.5n 2 2138.501n 0 2147.5n 0 2147.501n 3 2196.5n 3 2196.501n 2
+ 2198.5n 2 2198.501n 0 2212.5n 0 2212.501n 2)
rphase phase 0 1meg

* CONVERTER
xadc vin refp refn clk
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 outskew_adc

* ENCODER INPUT LOADS
* one kit inverter a bit, near a flip-flop's D pin, on its own supply so the power figure stays the converter's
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
* Output is interpolated onto a 0.25 ns grid, which holds every read instant exactly.
.options interp
.tran 0.25n 2218n 0 0.2n
.save v(clksrc) v(vsrc) v(phase) v(vdd) v(xadc.vhold) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp_data.txt v(clksrc) v(vsrc) v(phase) v(vdd) v(xadc.vhold) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
.endc
.end
