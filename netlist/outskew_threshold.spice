.subckt outskew_threshold sense out trim0 trim1 trim2 trim3 centre clkc vreset vdd vss

* CLOCK COMPLEMENT
xclkbn clkcb clkc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclkbp clkcb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COUPLING CAPACITOR
* 52 units of two 1 by 1 um MIM cells in series, the trim's own unit, both bottom plates on cmid
xccs sense cmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=52 mf=52
xccx x cmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=52 mf=52

* FIXED LOAD ON X
* the inverter's gate makes up the rest of the fixed load
xcfs x fmid sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18 mf=18
xcfx fmid vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=18 mf=18

* TRIM CAPACITORS
* a high pin connects its units to vss, each unit with its own switch
xt0a x t0m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xt0b t0m t0s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xt0s t0s trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xt1a x t1m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2
xt1b t1m t1s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mf=2
xt1s t1s trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xt2a x t2m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4
xt2b t2m t2s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mf=4
xt2s t2s trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xt3a x t3m sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8
xt3b t3m t3s sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mf=8
xt3s t3s trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8

* CENTRE UNIT
* on at one side of the comparator and off at the other, so both carry 8 units at code 0
xcena x cenm sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xcenb cenm cens sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1 mf=1
xcens cens centre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1

* RESET TO VRESET IN PRECHARGE
* settles X within a few time constants of 0.5 ns after S has returned to vdd
xreset x clkc vreset vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCKED INVERTER ON X
* lvt devices with a strong pull-down, so the switching point sits near 0.62 V at every corner with
* both devices conducting there. The regular inverter had both devices near threshold at slow_cold and
* its output crossed mid-rail after stop. The switching points differ by about 4.7 mV sigma between
* the two sides, which refers to the input as about 1.6 mV at the 0.23 V reset depth of 1.62 V.
xinvn out x vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvp out x pu vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinve pu clkcb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
.ends
