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
* 3.2 um2 lvt pair for the offset budget. With I/gm held at 80 mV its W/L of 16 sets the current, and
* so the decision time at fast_hot, the slowest corner (4.1 ns at W/L 9 with the present inverters).
* The clkc switches stay on the drains, so the pair draws nothing in precharge. A clocked tail would
* stack a switch under the pair, and tap 1 leaves the tail under 0.1 V at slow_cold.
xpairin din vin tail vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.45 ad=2.09 as=1.04 pd=15.0 ps=7.49
xpairref dref vref tail vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.45 ad=2.09 as=1.04 pd=15.0 ps=7.49
* Short tail, so that fifteen of them take little gate charge from vbias when clkc rises. W/L of 56
* keeps it near saturation on tap 1.
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58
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

* THRESHOLD INVERTERS
* The vin side takes the code with trim3 inverted (code plus 8), the vref side its complement (7 minus code).
xthin sin ain trim0 trim1 trim2 trimb3 vdd vss outskew_trim_inverter
xthref sref aref trimb0 trimb1 trimb2 trim3 vdd vss outskew_trim_inverter

* HALF-STEP CORRECTION
* The complement reads as minus code minus 1, which leaves the centre code one inverter step high. One
* more pull-up leg unit on the vin side and one more pull-down leg unit on the vref side, each about
* half an inverter step, take it out. Each side also carries the other unit switched off, so both
* sense nodes see the same load.
xcorinp corinp sin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorinps ain vss corinp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorinn corinn sin vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorinns ain vss corinn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorrefn correfn sref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorrefns aref vdd correfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorrefp correfp sref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcorrefps aref vdd correfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ARBITER, HOLD LATCH AND OUTPUT BUFFER
xarbiter ain aref dout vdd vss outskew_arbiter
.ends
