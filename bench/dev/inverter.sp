threshold inverter transfer

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vx x 0 1
xinvn out x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xinvp out x pu vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.5 ad=1.46 as=1.46 pd=10.66 ps=10.66
xinve pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xbias biaslo biashi vbias vcas vrst vddb vss outskew_bias
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
.options rshunt=1e12
.control
dc vx 0.5 1.2 0.01
print xbias.vm[0] vrst[0]
let idd = -i(vddb)
print idd[0]
meas dc vmout when v(out)=0.9
meas dc vmout2 when v(out)=0.45
meas dc vmout3 when v(out)=1.35
.endc
.end
