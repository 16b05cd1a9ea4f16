Outskew ramp: quarter-LSB staircase through the converter and its encoder, range, full-window step and clock stops
.include $ROOT/bench/converter.inc
.include $ROOT/bench/encoder_loads.inc

* SCHEDULE
* clk falls (sampling instant) at 2 ns + k*10 ns and rises at 7 ns + k*10 ns. The encoder captures
* conversion k's dk at that rise and gives its code after the next one. Its input is applied 0.1 ns after
* the rise before, so it tracks for 4.9 ns. rst_n is released at 10 ns, ahead of the first capture.
* Conversions 0 and 1 warm up at 0.748 V, then nramp conversions climb in 4 mV steps to 1.052 V. The tail starts
* at t0 and holds each level (vdd, 0 V, 0.772 V, 1.028 V) for three conversions, since the sampler keeps part
* of the last sample; 0.772 V is reached from below so that the residue stays inside code 0. The input
* stays at 0.70 V from the stop with clk high until the stop with clk low, and moves to 1.028 V while clk
* is held low, when the sampler must not follow it.
.param period=10n nramp=77 vstart=0.748 vstep=4m tedge=100p
.param t0={(nramp+2)*period} tramp_end={t0-2.9n} vlast={vstart+vstep*(nramp-1)}

* CLOCK
* Stops are forced while clk is already at the level held, so they add no edge of their own.
vclkp clkp 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
vstophigh stophigh 0 pwl(0 0 {t0+117.5n} 0 {t0+117.501n} 1 {t0+171.5n} 1 {t0+171.501n} 0)
vstoplow stoplow 0 pwl(0 0 {t0+212.5n} 0 {t0+212.501n} 1 {t0+266.5n} 1 {t0+266.501n} 0)
bclk clksrc 0 v = max(min(v(clkp), {vdd}*(1-v(stoplow))), {vdd}*v(stophigh))
rclk clksrc clk 50

* INPUT
* staircase during the ramp, then the tail levels below; 100 ps edges, driven through 1 kOhm
.func stairlevel(n) {vstart + vstep*max(0, n-2)}
.func stairindex(t) {floor((t + 2.9n)/period)}
.func stairfrac(t) {(t + 2.9n)/period - stairindex(t)}
vtail tail 0 pwl(0 {vlast} {t0-2.9n} {vlast} {t0-2.8n} {vdd} {t0+27.1n} {vdd} {t0+27.2n} 0
+ {t0+57.1n} 0 {t0+57.2n} 0.772 {t0+87.1n} 0.772 {t0+87.2n} 1.028 {t0+117.1n} 1.028 {t0+117.2n} 0.70
+ {t0+220n} 0.70 {t0+220.1n} 1.028
+ {t0+267.1n} 1.028 {t0+267.2n} 0.860)
bvin vsrc 0 v = time < tramp_end ?
+ stairlevel(stairindex(time)-1) + (stairlevel(stairindex(time)) - stairlevel(stairindex(time)-1))*min(1, stairfrac(time)*period/tedge)
+ : v(tail)
rvin vsrc vin 1k

* PHASE MARKER FOR THE POST SCRIPT
* 0 not judged, 1 ramp, 2 code checked against the sampled input, 3 outputs must hold during a clock
* stop, 4 first conversion after the full-window step (its error is the sampler's memory), 5 as 2 and
* the settled error of that step
vphase phase 0 pwl(0 0 22.5n 0 22.501n 1 {t0+2.5n} 1 {t0+2.501n} 0 {t0+22.5n} 0 {t0+22.501n} 2
+ {t0+28.5n} 2 {t0+28.501n} 0 {t0+52.5n} 0 {t0+52.501n} 2 {t0+58.5n} 2 {t0+58.501n} 0 {t0+82.5n} 0
+ {t0+82.501n} 2 {t0+88.5n} 2 {t0+88.501n} 4 {t0+98.5n} 4 {t0+98.501n} 0 {t0+112.5n} 0 {t0+112.501n}
+ 5 {t0+118.5n} 5 {t0+118.501n} 3 {t0+171.5n} 3 {t0+171.501n} 0 {t0+202.5n} 0 {t0+202.501n} 2
+ {t0+208.5n} 2 {t0+208.501n} 0 {t0+217.5n} 0 {t0+217.501n} 3 {t0+266.5n} 3 {t0+266.501n} 2
+ {t0+268.5n} 2 {t0+268.501n} 0 {t0+292.5n} 0 {t0+292.501n} 2 {t0+298.5n} 2 {t0+298.501n} 0)
rphase phase 0 1meg

* ENCODER
* The RTL runs in Icarus behind bridges that switch at vdd/2. The encoder sees clk after the routed clock
* tree's latency at the fast corner (0.21 ns) and each dk after the input register's setup time at the slow
* corner (0.31 ns), so a decision that would miss setup at any corner shows in the code. Hold is left to the
* capture check on dk.
vrstn rstn 0 pwl(0 0 10n 0 10.1n {vdd})
aclk [clk] [clk_d] clock_bridge
.model clock_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.21n fall_delay=0.21n
arstn [rstn] [rstn_d] reset_bridge
.model reset_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
atherm [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1]
+ [therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d
+ therm3_d therm2_d therm1_d therm0_d] therm_bridge
.model therm_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.31n fall_delay=0.31n

* Ports go to Icarus in the module's order, buses from the most significant bit. The converter starts from
* an operating point with vbias settled, so codes are judged from the first capture, and ready is left on a
* digital node of its own.
aencoder [clk_d rstn_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d
+ therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] [code3_d code2_d code1_d code0_d ready_d] encoder_rtl
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["outskew_encoder.vvp"] delay=0.3n
acode [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.1n t_fall=0.1n

* RUN
* The step is held to 0.1 ns and starts at 20 ps after every clock edge. The run ends one conversion
* after the last read, when its code has come out of the encoder.
.tran 20p {t0+310n} 0 0.1n
.save v(clksrc) v(vsrc) v(vin) v(phase) v(vdd) v(xadc.vhold) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(code0) v(code1) v(code2) v(code3)

.control
* Icarus compiles the encoder into this run's folder. encoder_cosim.f gives it a 1 ps time precision,
* because the RTL sets no timescale and the co-simulation advances Icarus in precision steps. XSPICE would
* lower trtol to 1 for the bridges, so xtrtol restores the step control that the converter's figures were
* taken with.
shell iverilog -g2012 -c $ROOT/bench/encoder_cosim.f -s outskew_encoder -o outskew_encoder.vvp $ROOT/rtl/outskew_encoder.sv
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata ramp_data.txt v(clksrc) v(vsrc) v(vin) v(phase) v(vdd) v(xadc.vhold) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(code0) v(code1) v(code2) v(code3)
.endc
.end
