.subckt outskew_trim_inverter in out trim0 trim1 trim2 trim3 vdd vss

* PULL-DOWN
* The binary legs are 1, 2, 4 and 8 lvt units of 0.42/0.15, each unit with its own switch, so they stand
* exactly in the ratio of their unit counts. A high pin enables a leg. Each switch sits between the
* output and its input device, so a disabled leg keeps no charge that it could hand to the output.
* The fixed part is regular devices on purpose. At slow_cold they lose more strength than the lvt legs,
* so each leg moves the switching point further there, which offsets the smaller headroom. 24 units
* keep adjacent steps of the two inverters together within about 10 % at tt and fast_hot.
xnfix out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=24 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 n0 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0s out trim0 n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1s out trim1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 n2 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2s out trim2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 n3 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3s out trim3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-UP
* The same pins drive these switches, so a pull-up leg is enabled exactly when its pull-down twin is not.
* The regular part of the fixed pull-up is weak at slow_cold and strong at fast_hot, which holds the
* switching point near 0.8 to 0.85 V and adds to the compensation above.
xpfix out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreg out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 p0 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0s out trim0 p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 p1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1s out trim1 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 p2 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2s out trim2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 p3 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3s out trim3 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
