.subckt outskew_bias ref_lo ref_hi vbias vdd vss

* REPLICA PAIR AND TAIL
* Equal to the comparator's pair and tail, with one LSB of the ladder across the gates.
xrephi dhi ref_hi rtail vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.9 ad=1.04 as=0.54 pd=7.78 ps=3.9
xreplo dlo ref_lo rtail vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.9 ad=1.04 as=0.54 pd=7.78 ps=3.9
xreptail rtail sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SENSE RESISTOR
* The replica's tail reads the line through 10 kOhm, which keeps the comparators' kick out of the
* replica. It is also the point where the bias bench opens the loop.
xrsense vbias sense vss sky130_fd_pr__res_high_po w=0.35 l=10

* RATIO LOADS
* The low side is a diode of 9 units, mirrored into 11 units on the high side, so the loop settles
* where the high side carries 11/9 (1.22) of the low side's current. That holds I/gm near 80 mV, and
* the set point is moved by these two multipliers alone.
* Units of 5/1 sit near weak inversion, where the output stage gets the most gain for its current.
xloadlo dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadhi dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=11 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT STAGE
* One unit each, at the loads' current density, so dhi settles at dlo and the replica's drains match.
* The sink takes one ninth of the low side's current through the branch and its mirror.
xbranch nbias dlo vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive vbias dhi vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* With no current anywhere nbias rests at ground, the weak pull-up lifts start, and the injector
* raises the line until the replica conducts. Once the branch carries current the detector holds
* start near ground and the injector is off. The pull-up draws about 0.2 uA from then on.
xstartup start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect start nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinject vdd start vbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINE DECOUPLING
* About 13.5 pF, 1600 um2 of lvt gate held in inversion by vbias. Each tail takes about 0.7 fC from the
* line as clkc rises, so fifteen of them lift it by under 1 mV. It is also the loop's dominant pole.
xdecouple vss vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
