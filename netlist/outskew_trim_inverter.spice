.subckt outskew_trim_inverter in out trim0 trim1 trim2 trim3 vdd vss

* INPUT DEVICES
xpin out in pstarve vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnin out in nstarve vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* PULL-UP BANK
xpfix pstarve vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 pstarve trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 pstarve trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 pstarve trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 pstarve trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN BANK
xnfix nstarve vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 nstarve trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 nstarve trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 nstarve trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 nstarve trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
