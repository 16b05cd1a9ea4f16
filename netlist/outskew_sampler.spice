.subckt outskew_sampler vin vhold phi phib vdd vss

* TRANSMISSION GATE
* the lvt NMOS carries the bottom of the window, 340 Ohm alone at 0.772 V and slow_cold
xswn vin phi vhold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 60/0.35 keeps the gate under 460 Ohm at slow_cold near 0.85 V, where the NMOS has faded
xswp vin phib vhold vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DUMMIES
* Both sit on the hold side and turn on as the switch turns off, taking back the hold side's
* half of the channel charge. About 0.43 of the switch rather than half, set in simulation for a flat
* pedestal over the window at every corner.
xdmn vhold phib vhold vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
xdmp vhold phi vhold vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 ad=7.54 as=7.54 pd=52.58 ps=52.58

* HOLD CAPACITOR
* 1.5 pF
xhold vhold vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* INPUT BALANCE CAPACITOR
* Equal to the hold capacitor, so that the switch's channel charge divides evenly between its two
* sides. With only the 1 kOhm source on the input side, the share left on the hold side moved with
* corner and edge rate, and none of the dummy sizes tried kept the pedestal under 2 mV everywhere.
xbalance vin vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends
