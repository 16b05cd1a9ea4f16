.subckt outskew_sampler vin vhold phi phib vdd vss

* TRANSMISSION GATE
* the lvt NMOS carries the bottom of the window, 340 Ohm alone at 0.772 V and slow_cold
xswn vin phi vhold vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 60/0.35 keeps the gate under 460 Ohm at slow_cold near 0.85 V, where the NMOS has faded
xswp vin phib vhold vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DUMMIES
* Half-size dummies on both sides, driven by the opposite phases. At the sampling instant each
* takes back its side's half of the channel charge, and as tracking starts the two give back
* what the switch's channel needs, so the held value is not disturbed at either edge.
xdmn vhold phib vhold vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdmp vhold phi vhold vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xdin vin phib vin vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdip vin phi vin vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* HOLD CAPACITOR
* 1.5 pF
xhold vhold vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* INPUT BALANCE CAPACITOR
* Equal to the hold capacitor, so that the switch's channel charge divides evenly between its two
* sides. With only the 1 kOhm source on the input side, the share left on the hold side moved with
* corner and edge rate, and none of the dummy sizes tried kept the pedestal under 2 mV everywhere.
xbalance vin vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
.ends
