.subckt outskew_bias ref_lo ref_hi vbias vcas vreset vdd vss

* REPLICA PAIR AND TAIL
* Devices are written as their drawn fingers (w a finger, m and mult the count), so that each takes
* the model bin and the mismatch of what is drawn. The kit bins by a finger's width, and one 5/1 or
* 64/0.5 device set vbias 8 mV and vreset 44 mV lower at slow_cold than the drawn fingers do.
* Each replica device is four copies of the comparator's 8.6/0.77, two in parallel over two in series,
* with the same W/L and current and four times the area. The replica's own offset moves I/gm for every
* comparator at once, so it is halved this way at no cost in current.
xrephi1 dhi ref_hi midhi vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=2 mult=2
xrephi2 dhi ref_hi midhi vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=2 mult=2
xrephi3 midhi ref_hi rtail vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=0.625 pd=9.18 ps=4.445 m=2 mult=2
xrephi4 midhi ref_hi rtail vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=0.625 pd=9.18 ps=4.445 m=2 mult=2
xreplo1 dlo ref_lo midlo vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=2 mult=2
xreplo2 dlo ref_lo midlo vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=1.247 pd=9.18 ps=9.18 m=2 mult=2
xreplo3 midlo ref_lo rtail vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=0.625 pd=9.18 ps=4.445 m=2 mult=2
xreplo4 midlo ref_lo rtail vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=0.625 pd=9.18 ps=4.445 m=2 mult=2
xreptail rtail sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

* SENSE RESISTOR
* The replica's tail reads the line through 10 kOhm, which keeps the comparators' kick out of the
* replica. It is also the point where the bias bench opens the loop.
xrsense vbias sense vss sky130_fd_pr__res_high_po w=0.35 l=10

* RATIO LOADS
* ref_hi is tap 4, four LSBs (64 mV) above ref_lo. Across one LSB the replica's offset and the
* mirror's mismatch moved the tail current from 0.1 to 75 uA over 30 mismatch samples at tt.
* The low side is a diode of 9 units. The high side has 19 units mirrored from it and one diode of
* its own, so the loop settles where the high side carries 20/9 (2.22) of the low side's current,
* which puts I/gm near 80 mV. The set point is moved by the number of units on each side alone.
* The diode on the high side sets the gain at dhi, and with it the second pole, away from the
* replica's output resistance. Units of 5/1 (two 2.5/1 fingers) sit near weak inversion, and they
* are separate instances because copies made with m share one mismatch draw.
xloadlo1 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo2 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo3 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo4 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo5 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo6 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo7 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo8 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadlo9 dlo dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi1 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi2 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi3 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi4 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi5 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi6 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi7 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi8 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi9 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi10 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi11 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi12 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi13 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi14 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi15 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi16 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi17 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi18 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi19 dhi dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xloadhi20 dhi dhi vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2

* OUTPUT STAGE
* Three units each, at the loads' current density, so dhi settles at dlo and the replica's drains
* match. The sink takes a third of the low side's current through the branch and its mirror, which
* sets how fast the line can be pulled down after the start-up overshoot.
xbranch1 nbias dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xbranch2 nbias dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xbranch3 nbias dlo vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xnbias1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive1 vbias dhi vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xdrive2 vbias dhi vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xdrive3 vbias dhi vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2
xsink1 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 vbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* With no current anywhere nbias rests at ground, the weak pull-up lifts start, and the injector
* raises the line until the replica conducts. Once the branch carries current the detector holds
* start near ground and the injector is off. The pull-up draws about 0.4 uA from then on, and the
* detector is an lvt device so that it wins at any current the loop can settle to.
xstartup start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdetect start nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinject vdd start vbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LINE DECOUPLING
* About 27 pF, 3200 um2 of lvt gate held in inversion by vbias. Each 8/0.25 tail takes about 1.4 fC
* from the line as clkc rises, so fifteen of them lift it by under 1 mV. It is also the loop's dominant pole.
xdecouple vss vbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODE BIAS
* A tap on a resistor from vdd into two diodes. The diodes' gate-source voltage falls at fast_hot
* while vdd rises, and the tap weights the two so that vcas stays near 1.5 V at every corner, where
* the pair on tap 15 keeps its drain above saturation and the clamps stay off until the sense nodes
* are well past their switching point.
xcasup vdd vcas vss sky130_fd_pr__res_high_po_0p35 l=105
xcasdn vcas casdio vss sky130_fd_pr__res_high_po_0p35 l=45
xcasdio1 casdio casdio casmid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasdio2 casmid casmid vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CASCODE BIAS DECOUPLING
* About 13 pF, 1600 um2 of regular gate held in inversion by vcas. Each evaluation the cascodes' and
* clamps' gate overlap carries the sense nodes' fall onto vcas, about 8 fC a comparator, so fifteen
* move it by under 10 mV.
xcasdec vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RESET LEVEL
* A replica of the threshold inverter, input tied to output, gives its switching point vm. Each replica
* device is two of the inverter's devices in series, which keeps the switching point and halves the
* current. The replica's own mismatch moves X's reset level on both sides of every comparator alike,
* so it does not reach the trip point.
xvmn1 vm vm vmn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvmn2 vmn vm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvmp1 vm vm vmp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvmp2 vmp vm vmpu vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvme vmpu vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6

* RESET DEPTH
* The depth vreset - vm is mostly a copy of the tail current through 100 kOhm, with 8% of vdd - vm
* from the resistor to vdd on top. The sense node's integration time follows the depth over the tail
* current, so the integration to the switching point and the decision time stay nearer level over
* the corners, where a share of the supply alone left slow_cold with the shallowest depth and the
* highest current. The replica sinks the depth current, about 2.5 uA at tt, which lifts vm about
* 10 mV over the inverters' own switching point (23 mV at slow_cold) and adds that to the depth.
xdepthref deptha vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdepthdio deptha deptha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdepthsrc vreset deptha vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvlo vm vreset vss sky130_fd_pr__res_high_po_0p35 l=110
xrvhi vreset vdd vss sky130_fd_pr__res_high_po_0p35 l=1262

* RESET LEVEL DECOUPLING
* holds vreset while thirty X nodes return to it at the start of every precharge
xresdec vss vreset vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
