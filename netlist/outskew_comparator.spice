.subckt outskew_comparator vin vref clkc trim0 trim1 trim2 trim3 dout vdd vss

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
* 6.5 um2 lvt pair for 3.0 mV pair sigma, with overdrive left on tap 1 at slow_cold.
* L of 2.6 um keeps the discharge near 1 ns at tt, well clear of the kick transient.
* The clkc switches sit on the drains, so the pair draws nothing in precharge and ends each cycle in the state it began.
xpairin din vin vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2.6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xpairref dref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2.6 ad=0.73 as=0.73 pd=5.58 ps=5.58
xswin sin clkc din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswref sref clkc dref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprein sin clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpreref sref clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* KICK NEUTRALISATION
* Opposite-phase dummies take back the charge that the rising drains push into each input.
* 1.5/0.9 brings the net charge at the decision under 1 fC on a 133 fF input.
xnbp clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbn clkb clkc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xneutin clkb vin clkb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.9 ad=0.44 as=0.44 pd=3.58 ps=3.58
xneutref clkb vref clkb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.9 ad=0.44 as=0.44 pd=3.58 ps=3.58

* THRESHOLD INVERTERS
* The vin side takes the code as it is with trim3 inverted, the vref side the complement.
xthin sin ain trim0 trim1 trim2 trimb3 vdd vss outskew_trim_inverter
xthref sref aref trimb0 trimb1 trimb2 trim3 vdd vss outskew_trim_inverter

* HALF-STEP CORRECTION
* A complemented two's complement code reads as -code-1, so each side gets one more bank unit
* (pull-up on the vin side, pull-down on the vref side) through its own small input device.
* The disabled copies opposite keep the two sense nodes equally loaded.
xcorin ain sin corin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorinb corin vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorref aref sref corref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorrefb corref vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumin ain sin dumin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xduminb dumin vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumref aref sref dumref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumrefb dumref vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ARBITER
* NAND latch, the first rising inverter output locks the other out
xarpa1 qin ain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarpb1 qin qref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarna1 qin ain arsin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarnb1 arsin qref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarpa2 qref aref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarpb2 qref qin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarna2 qref aref arsref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xarnb2 arsref qin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* HOLD LATCH
* The arbiter outputs drive the devices next to vss, whose gate load does not depend on the stored state.
xhlpa1 hold qin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlpb1 hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlna1 hold holdb hlsin vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlnb1 hlsin qin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlpa2 holdb qref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlpb2 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlna2 holdb hold hlsref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhlnb2 hlsref qref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OUTPUT BUFFER
xobp dout holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xobn dout holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
