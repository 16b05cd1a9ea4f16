outskew clock generator timing and power

.param half={vdd/2} low={0.1*vdd} high={0.9*vdd}

* SUPPLIES AND CLOCK
vvdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* TAIL BIAS
* the stop delay runs from vbias, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias

* CLOCK GENERATOR AND ITS LOADS
xgen clk vbias phi phib clkc stop vdd vss outskew_clockgen
xload clkc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
vin vinsrc 0 0.9
rin vinsrc vin 1k
xsampler vin vhold phi phib vdd vss outskew_sampler
xarray vhold vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ic v(vhold)=0.9
.tran 5p 32n

* TIMING
.meas tran phi_delay trig v(clk) val=half fall=2 targ v(phi) val=half fall=2
.meas tran phib_delay trig v(clk) val=half fall=2 targ v(phib) val=half rise=2
.meas tran nonoverlap trig v(phi) val=half fall=2 targ v(clkc) val=half rise=2
.meas tran clkc_fall trig v(clk) val=half rise=2 targ v(clkc) val=half fall=2
.meas tran phi_rise trig v(clkc) val=half fall=2 targ v(phi) val=half rise=2
.meas tran phib_fall trig v(clkc) val=half fall=2 targ v(phib) val=half fall=2
.meas tran t_phi_ns param='phi_delay*1e9'
.meas tran t_phib_ns param='phib_delay*1e9'
.meas tran t_nonoverlap_ns param='nonoverlap*1e9'
.meas tran t_clkc_fall_ns param='clkc_fall*1e9'
.meas tran t_phi_rise_after_clkc_ns param='phi_rise*1e9'
.meas tran t_phib_fall_after_clkc_ns param='phib_fall*1e9'

* SAMPLER OPEN BEFORE CLKC LEAVES GROUND
* from the later of phi at 10 percent and phib at 90 percent to clkc at 10 percent
.meas tran phi_off when v(phi)=low fall=2
.meas tran phib_off when v(phib)=high rise=2
.meas tran clkc_start when v(clkc)=low rise=2
.meas tran t_open_to_clkc_ns param='(clkc_start-max(phi_off,phib_off))*1e9'

* POWER OVER TWO WHOLE CYCLES
.meas tran supply_current avg i(vvdd) from=10n to=30n
.meas tran clock_mw param='-supply_current*vdd*1e3'
.end
