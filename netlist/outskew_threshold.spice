.subckt outskew_threshold sense out trim0 trim1 trim2 trim3 centre clkc vreset vdd vss

* CLOCK COMPLEMENT
xclkbn clkcb clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbp clkcb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COUPLING CAPACITOR
* units of two 1 by 1 um MIM cells in series, the trim's own unit, both bottom plates on the middle node
xccs sense cmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=62 mf=62
xccx x cmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=62 mf=62

* FIXED LOAD ON X
* the inverter's gate makes up the rest of the fixed load
xcfx x fmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=36 mf=36
xcfs vss fmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=36 mf=36

* PIN COMPLEMENTS
xt0in trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt0ip trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1in trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1ip trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2in trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2ip trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3in trim3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3ip trim3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcenin centreb centre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcenip centreb centre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TRIM UNITS
* Switches drawn in fingers are written as one finger times m, with mult for the mismatch.
* A high pin puts its units' far plates on vss, a low pin on the sense node. A code only moves units
* between the coupling capacitor and the load, so C_X stays the same and the step is the unit over the
* coupling capacitor, whatever the inverter's gate adds to X at the corner.
xt0a x t0m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xt0b t0f t0m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xt0n t0f trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0p t0f trim0 sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1a x t1m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2
xt1b t1f t1m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2
xt1n t1f trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1p t1f trim1 sense vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2a x t2m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4
xt2b t2f t2m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4
xt2n t2f trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt2p t2f trim2 sense vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt3a x t3m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8
xt3b t3f t3m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8
xt3n t3f trim3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2
xt3p t3f trim3 sense vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2

* CENTRE UNIT
* high at one side of the comparator and low at the other, so both couple through 8 units at code 0
xcena x cenm sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xcenb cenf cenm sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xcenn cenf centre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcenp cenf centre sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SWITCH JUNCTION DUMMIES
* A unit's far node puts about 1.5 fF of switch junction on the sense node while it couples, more than
* the unit's own effect on a, which reversed the trim. Each group has a twin node without a capacitor,
* switched the other way, so the sense node carries the same junctions at every code.
xt0dn t0d trim0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt0dp t0d trim0b sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1dn t1d trim1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1dp t1d trim1b sense vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2dn t2d trim2b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt2dp t2d trim2b sense vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt3dn t3d trim3b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2
xt3dp t3d trim3b sense vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2 mult=2
xcendn cend centreb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcendp cend centreb sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET TO VRESET IN PRECHARGE
* An lvt transmission gate. A code change kicks X by up to 0.15 V through the units' far plates, and
* at slow_cold a regular device has little more than its threshold of gate drive near 0.85 V, so the
* former 1/0.15 PMOS took about 80 clock periods to bring X back.
xreset x clkc vreset vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xresetn x clkcb vreset vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCKED INVERTER ON X
* lvt devices with a strong pull-down, so the switching point sits near 0.62 V at every corner with
* both devices conducting there. The regular inverter had both devices near threshold at slow_cold and
* its output crossed mid-rail after stop. The switching points differ by about 4.7 mV sigma between
* the two sides, which refers to the input as about 1.6 mV at the 0.23 V reset depth of 1.62 V.
xinvn out x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xinvp out x pu vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinve pu clkcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=2 mult=2
.ends
