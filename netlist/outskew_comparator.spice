.subckt outskew_comparator vin vref clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss

* TRIM COMPLEMENT
xtbp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtbn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENSE ENABLE
* en is clkc with stop low, so the drains let go of the sense nodes once every decision is out. A NAND
* and one strong inverter make it two stages after clkc. The NOR on an inverted clkc with a weak
* series pull-up took 1.2 ns to lift the switches at slow_cold, and the drains' and the tail's
* transient then reached into the held window.
xstopbn stopb stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstopbp stopb stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenna enb clkc ennm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xennb ennm stopb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenpa enb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenpb enb stopb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xendrvn en enb vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=2 mult=2
xendrvp en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 m=4 mult=4

* INPUT PAIR AND TAIL
* Devices drawn in fingers are written as one finger times m, with mult for the mismatch, so that
* the kit's width bins match the drawing.
* 6.6 um2 a device for 3.0 mV of pair offset from the lvt coefficient, short enough for the current
* that fast_hot needs at the I/gm the loop holds
xpairin pin vin tail vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=0.625 pd=9.18 ps=4.445 m=2 mult=2
xpairref pref vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4.3 l=0.77 ad=1.247 as=0.625 pd=9.18 ps=4.445 m=2 mult=2
* The switch sits between the pair and the tail. In precharge the pair's source floats up to its
* threshold below the input and the drains stay near their working level, so evaluation starts
* without the sense nodes charging them, and the tail stays in triode with little channel charge.
xtailsw tail en tailtop vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* Wide, in weak inversion, so that the 75 mV that tap 1 leaves under the switch at slow_cold costs
* 16% of the current that tap 15's tail carries, against 22% at half the width.
xtail tailtop vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

* DRAIN SWITCHES
* With the pair cut from its cascodes and its tail, the pair's drains and source float together in
* precharge, near their working level, while the cascodes hold din and dref from the sense nodes.
xdswin din en pin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xdswref dref en pref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* After a decision far from the tap one drain is left high and the other low. Joined until the next
* evaluation, both start it from the same level and nothing of the decision is kept.
xdeq pin enb pref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The cascodes recharge din and dref only in subthreshold, and a side that carried no current last
* time starts higher. Joined in precharge, both meet the drains at the same level.
xdeqc din enb dref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODES
* hold each pair drain while its sense node falls to the switching point
xcasin sin vcas din vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xcasref sref vcas dref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* PRECHARGE
* The sense nodes are let go about 0.3 ns after en rises. In that time the switches close, the pair
* leaves triode and its drains come up to the cascodes' level on current from vdd, so the charge
* they take never comes off the sense nodes. The same delay precharges them again soon after stop.
xpredn1 end en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpredp1 end en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpredn2 release end vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpredp2 release end vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xprein sin release vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
xpreref sref release vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2

* CLAMPS
* lvt followers on vcas: they take over the tail current once a sense node is well past its
* switching point, before the cascode leaves saturation, so the drain stays put until stop
xclampin vdd vcas sin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xclampref vdd vcas sref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* KICK NEUTRALISATION
* When en rises the pair leaves triode and gives up channel charge to its gates, and takes it back
* when stop opens its switches. A capacitor from each gate to enb returns the same charge at both edges.
xneutina vin neutin sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xneutinb neutin enb sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xneutrefa vref neutref sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xneutrefb neutref enb sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* The tail leaves triode as the switch closes and gives up channel charge to vbias, and takes it back
* at stop. 6.5 fF from vbias to enb returns it, so fifteen tails leave the line within 1 mV.
xneutbias vbias enb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2
xneutbiasa vbias neutbias sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xneutbiasb neutbias enb sky130_fd_pr__cap_mim_m3_1 w=1 l=1


* THRESHOLD BLOCKS
* The vin side carries code plus 8 units on X and the vref side 7 minus code plus its centre unit.
* A positive code loads the vin side and raises the trip point.
xthin sin ain trim0 trim1 trim2 trimb3 vss clkc vreset vdd vss outskew_threshold
xthref sref aref trimb0 trimb1 trimb2 trim3 vdd clkc vreset vdd vss outskew_threshold

* ARBITER, HOLD LATCH AND OUTPUT BUFFER
xarbiter ain aref dout vdd vss outskew_arbiter
.ends
