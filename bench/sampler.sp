outskew sampler on-resistance, pedestal and step settling

* SUPPLIES AND CLOCK
vvdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)

* ON-RESISTANCE OVER THE WINDOW
* switch held on, 1 mV across it, one point every 16 mV over the window
.subckt onpoint vdd vss level=0.9
vlevel low vss {level}
vhigh high vss {level+1m}
xsampler low high vdd vss vdd vss outskew_sampler
.ends

xon772 vdd vss onpoint level=0.772
xon788 vdd vss onpoint level=0.788
xon804 vdd vss onpoint level=0.804
xon820 vdd vss onpoint level=0.820
xon836 vdd vss onpoint level=0.836
xon852 vdd vss onpoint level=0.852
xon868 vdd vss onpoint level=0.868
xon884 vdd vss onpoint level=0.884
xon900 vdd vss onpoint level=0.900
xon916 vdd vss onpoint level=0.916
xon932 vdd vss onpoint level=0.932
xon948 vdd vss onpoint level=0.948
xon964 vdd vss onpoint level=0.964
xon980 vdd vss onpoint level=0.980
xon996 vdd vss onpoint level=0.996
xon1012 vdd vss onpoint level=1.012
xon1028 vdd vss onpoint level=1.028

.meas tran on772 find i(v.xon772.vlevel) at=1n
.meas tran on788 find i(v.xon788.vlevel) at=1n
.meas tran on804 find i(v.xon804.vlevel) at=1n
.meas tran on820 find i(v.xon820.vlevel) at=1n
.meas tran on836 find i(v.xon836.vlevel) at=1n
.meas tran on852 find i(v.xon852.vlevel) at=1n
.meas tran on868 find i(v.xon868.vlevel) at=1n
.meas tran on884 find i(v.xon884.vlevel) at=1n
.meas tran on900 find i(v.xon900.vlevel) at=1n
.meas tran on916 find i(v.xon916.vlevel) at=1n
.meas tran on932 find i(v.xon932.vlevel) at=1n
.meas tran on948 find i(v.xon948.vlevel) at=1n
.meas tran on964 find i(v.xon964.vlevel) at=1n
.meas tran on980 find i(v.xon980.vlevel) at=1n
.meas tran on996 find i(v.xon996.vlevel) at=1n
.meas tran on1012 find i(v.xon1012.vlevel) at=1n
.meas tran on1028 find i(v.xon1028.vlevel) at=1n
.meas tran ron_max_ohm param='1m/min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(on772,on788),on804),on820),on836),on852),on868),on884),on900),on916),on932),on948),on964),on980),on996),on1012),on1028)'
.meas tran ron_772_ohm param='1m/on772'
.meas tran ron_900_ohm param='1m/on900'
.meas tran ron_1028_ohm param='1m/on1028'

* PEDESTAL AT THREE LEVELS AND A FULL-WINDOW STEP
* each sampler has its own clock generator, so every phi and phib sees one sampler
.subckt channel clksrc vinsrc vhold vbias vdd vss
rclk clksrc clk 50
rin vinsrc vin 1k
xgen clk vbias phi phib clkc stop vdd vss outskew_clockgen
xcomparators clkc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsampler vin vhold phi phib vdd vss outskew_sampler
xarray vhold vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends

* TAIL BIAS
* the clock generators' stop delay runs from vbias, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias

v772 in772 0 0.772
v900 in900 0 0.9
v1028 in1028 0 1.028
vstep instep 0 pwl(0 0.772 29.95n 0.772 30.05n 1.028)
vearly inearly 0 pwl(0 0.772 25.45n 0.772 25.55n 1.028)
x772 clksrc in772 hold772 vbias vdd vss channel
x900 clksrc in900 hold900 vbias vdd vss channel
x1028 clksrc in1028 hold1028 vbias vdd vss channel
xstep clksrc instep holdstep vbias vdd vss channel
xearly clksrc inearly holdearly vbias vdd vss channel

.ic v(hold772)=0.772 v(hold900)=0.9 v(hold1028)=1.028 v(holdstep)=0.772 v(holdearly)=0.772
.tran 5p 40n

* held value in the fourth hold phase, after clk falls at 35 ns
* The step arrives as clk rises at 30 ns, so it has one track phase to settle.
* The early step arrives just after the sampling instant at 25 ns, so that only the
* previous sample's share of the hold capacitor is left at 35 ns.
.meas tran held772 avg v(hold772) from=36n to=39.5n
.meas tran held900 avg v(hold900) from=36n to=39.5n
.meas tran held1028 avg v(hold1028) from=36n to=39.5n
.meas tran heldstep avg v(holdstep) from=36n to=39.5n
.meas tran heldearly avg v(holdearly) from=36n to=39.5n
.meas tran pedestal_772_mv param='(held772-0.772)*1e3'
.meas tran pedestal_900_mv param='(held900-0.9)*1e3'
.meas tran pedestal_1028_mv param='(held1028-1.028)*1e3'
.meas tran step_error_mv param='abs(held1028-heldstep)*1e3'
.meas tran step_error_early_mv param='abs(held1028-heldearly)*1e3'
.end
