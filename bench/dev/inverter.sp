threshold inverter transfer against the reset level

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
xinvn x x vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvp x x pu vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinve pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
xbias biaslo biashi vbias vcas vrst vddb vss outskew_bias
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
.options rshunt=1e12
.control
op
let vm = v(xbias.vm)
let vreset = v(vrst)
let ireplica = @m.xbias.xvme.msky130_fd_pr__pfet_01v8[id]
let ibias = -i(vddb)
print vm vreset ireplica ibias v(vbias) v(vcas)
let gap = vm - v(x)
let depth = vreset - v(x)
print v(x) gap depth
.endc
.end
