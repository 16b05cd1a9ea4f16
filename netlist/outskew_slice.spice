.subckt outskew_slice vin tap_lo tap_hi clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss

* COMPARATOR ON THIS TAP
xcomp vin tap_lo clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss outskew_comparator

* TAP DECOUPLING
* 2.0 pF: 270 um2 of lvt gate at 7.4 fF/um2, in inversion down to 0.772 V at slow_cold
* L of 3 um keeps the channel's own RC well under the ladder's 1.7 ns mode
xdec vss tap_lo vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=3 m=9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LADDER SEGMENT TAP_LO TO TAP_HI
* four 5.73/1.0 strips in parallel give 32 Ohm, half of it head resistance
xseg1 tap_hi tap_lo vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xseg2 tap_hi tap_lo vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xseg3 tap_hi tap_lo vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xseg4 tap_hi tap_lo vss sky130_fd_pr__res_high_po w=5.73 l=1.0
.ends
