device levels

vdd vdd 0 {vdd}
vref ref 0 0.836
* pmos followers at 1 uA, body on source
ip1 vdd s1 1u
xp1 0 ref s1 s1 sky130_fd_pr__pfet_01v8 w=4 l=0.5
ip2 vdd s2 1u
xp2 0 ref s2 s2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
* nmos lvt clamp at 15 uA, 2/0.15, gate at 1.3
vg g 0 1.3
in3 s3 0 15u
xn3 vdd g s3 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
in4 s4 0 15u
xn4 vdd g s4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
* pair device vgs at 15 uA (lvt 6/1.1), source 0
in5 vdd d5 15u
xn5 d5 d5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=1.1
.op
.control
op
print v(s1) v(s2) v(s3) v(s4) v(d5)
.endc
.end
