.subckt outskew_trim_inverter in out trim0 trim1 trim2 trim3 vdd vss

* INPUT DEVICES
* About 25 times the conductance of the banks below, so the banks set the switching point.
* Drawn at 0.3 um to halve their threshold mismatch, which reaches the input at about a fifth. Their gate also loads the sense node.
xpin out in pstarve vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnin out in nstarve vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP BANK
* A low pin enables a leg. Every leg is the same 0.42/8 unit, so the threshold moves by strength ratios only.
* Six fixed units set the step near 2 mV at tt, more would make it more even but smaller.
xpfix pstarve vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 pstarve trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 pstarve trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 pstarve trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 pstarve trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN BANK
* A high pin enables a leg. Units of 0.42/16 match the pull-up units in strength.
xnfix nstarve vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 nstarve trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 nstarve trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 nstarve trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 nstarve trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
