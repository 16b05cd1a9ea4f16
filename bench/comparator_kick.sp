outskew comparator kick charge into a floating input and supply power

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* CLOCK
* clk low is evaluation, so clkc and stop come from the converter's clock generator on its own supply
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.6n 10n)
rclk clksrc clkin 50
xclockgen clkin vbias phi phib clkc stop vddc vss outskew_clockgen

* INPUT HELD ON 133 FF
* One fifteenth of a 2 pF hold capacitor, fed through 1 MOhm so that the kick stays on the node.
vinsrc vinsrc 0 dc 0.91
rin vinsrc vin 1meg
xhold vin vss sky130_fd_pr__cap_mim_m3_1 w=8.15 l=8.15
vrefsrc vref 0 0.9

* TRIM CODE 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

* TAIL BIAS
* across the bottom four LSBs of the window, refn to tap 4, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias

* COMPARATOR AND ITS LOAD
xdut vin vref clkc stop vbias vcas vreset t0 t1 t2 t3 dout vdd vss outskew_comparator
xload clkc dout vss vss vddc vddc q sky130_fd_sc_hd__dfxtp_1

.ic v(vin)=0.91
.tran 10p 51n

* KICK AT THE DECISION
.meas tran held find v(vin) at=41.05n
.meas tran tdecide when v(xdut.ain)={vdd/2} rise=1 td=41n
.meas tran atdecide find v(vin) when v(xdut.ain)={vdd/2} rise=1 td=41n
.meas tran kick_mv param='1000 * (atdecide - held)'
.meas tran kick_fc param='133 * (atdecide - held)'
.meas tran peak min v(vin) from=41n to=46n
.meas tran peak_mv param='1000 * (peak - held)'

* SUPPLY POWER OVER ONE CYCLE
.meas tran charge integ i(vdd) from=40.9n to=50.9n
.meas tran supply find v(vdd) at=1n
.meas tran power_uw param='-charge * supply / 10n * 1e6'
.end
