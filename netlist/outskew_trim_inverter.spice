.subckt outskew_trim_inverter in out trim0 trim1 trim2 trim3 vdd vss

* PULL-DOWN LEGS
* Every leg is m units of one 0.42/0.15 input device with its own switch, so the legs stand exactly in
* the ratio of their unit counts. A high pin enables a leg. The 18 fixed units against the 1 to 8 of the
* binary legs keep the steps within about 15 % of each other over the code range.
* The switch sits between the output and the input device, so a disabled leg keeps no charge that
* it could hand to the output on the next edge.
xnfix nfix in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfixs out vdd nfix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0 n0 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0s out trim0 n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1s out trim1 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 n2 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2s out trim2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 n3 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3s out trim3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-UP LEGS
* The same pins drive the switches, so a leg is enabled here exactly when its pull-down leg is not.
* lvt units of 0.42/0.35 and 9 fixed units hold the switching point near 0.84 V at every corner.
xpfix pfix in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfixs out vss pfix vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0 p0 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0s out trim0 p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 p1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1s out trim1 p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 p2 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2s out trim2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 p3 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3s out trim3 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
