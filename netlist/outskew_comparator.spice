.subckt outskew_comparator vin vref clkc vbias trim0 trim1 trim2 trim3 dout vdd vss

* TRIM COMPLEMENT
* Static levels, minimum devices
xtbp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENSE STAGE
* 3.2 um2 lvt pair for the offset budget. With I/gm held at 80 mV its W/L of 9 sets the current, and
* so the decision time at fast_hot, the slowest corner, against the time gain at slow_cold.
* The clkc switches stay on the drains, so the pair draws nothing in precharge. A clocked tail would
* stack a switch under the pair, and tap 1 leaves the tail under 0.1 V at slow_cold.
xpairin din vin tail vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.6 ad=1.57 as=0.81 pd=11.38 ps=5.7
xpairref dref vref tail vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.6 ad=1.57 as=0.81 pd=11.38 ps=5.7
* Short tail, so that fifteen of them take little gate charge from vbias when clkc rises. W/L of 32
* keeps it near saturation on tap 1.
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswin sin clkc din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswref sref clkc dref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprein sin clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpreref sref clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* KICK NEUTRALISATION
* Opposite-phase dummies take back the channel charge that the pair gives up as clkc rises and its
* source and drains leave ground. At 2.0/0.9 the converter's held node at tt moves by under 1 mV from
* the sample to 0.5 ns after clkc rises.
xnbp clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbn clkb clkc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xneutin clkb vin clkb vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xneutref clkb vref clkb vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LIMIT BIAS
* The inverters' pull-up limit follows the tail current, which the bias sets from I/gm. The diode is
* one limit unit, so a unit carries what the 0.42/2 reference on vbias sinks (about 0.6 uA at tt).
xpref pbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Holds pbias while the legs' drains swing
xpdec vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD INVERTERS
* A low pin enables a limit leg. The vin side takes the code with trim3 inverted, so it carries 7 minus
* code units, and the vref side the complement, 8 plus code units. A positive code slows the vin side
* and raises the trip point.
xthin sin ain trim0 trim1 trim2 trimb3 pbias vdd vss outskew_trim_inverter
xthref sref aref trimb0 trimb1 trimb2 trim3 pbias vdd vss outskew_trim_inverter

* CENTRE UNIT
* One more limit unit on the vin side makes the two sides equal at code 0. The vref side carries the
* same branch with its unit off, so both sense nodes and both outputs see the same load.
xceninp ain sin cenin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xceninu cenin pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcenrefp aref sref cenref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcenrefu cenref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ARBITER, HOLD LATCH AND OUTPUT BUFFER
xarbiter ain aref dout vdd vss outskew_arbiter
.ends
