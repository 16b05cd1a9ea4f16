cascode bias window at tap 15

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo 0 0.772
vhi hi 0 0.836
xbias lo hi vbias vcasb vreset vdd vss outskew_bias

vc vc 0 1.34
vg15 g15 0 1.012
vg1 g1 0 0.788

* tap 15 stack, sense nodes held at the switching point
xt15 tt15 vbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xw15 src15 vdd tt15 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp15 d15 g15 src15 vss sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.77 ad=2.49 as=1.25 pd=17.78 ps=8.89
xq15 d15b g15 src15 vss sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.77 ad=2.49 as=1.25 pd=17.78 ps=8.89
xc15 s15 vc d15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc15b s15 vc d15b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vs15 s15 0 {vdd-0.6}

* tap 1 stack
xt1 tt1 vbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xw1 src1 vdd tt1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1 d1 g1 src1 vss sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.77 ad=2.49 as=1.25 pd=17.78 ps=8.89
xq1 d1b g1 src1 vss sky130_fd_pr__nfet_01v8_lvt w=8.6 l=0.77 ad=2.49 as=1.25 pd=17.78 ps=8.89
xc1 s1 vc d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1b s1 vc d1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vs1 s1 0 {vdd-0.6}

* clamp at the switching point and 0.2 V below it
xk1 vdd vc k1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vk1 k1 0 {vdd-0.6}
xk2 vdd vc k2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
vk2 k2 0 {vdd-0.8}

.param wk=8
* clamp levels at the tail current of one side
xka vdd vc ka vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
bka ka 0 i = -i(vs15)/2
xkb vdd vc kb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
bkb kb 0 i = -i(vs15)/2
xkc vdd vc kc vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
bkc kc 0 i = -i(vs15)/2

.control
op
print @m.xp1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xk1.msky130_fd_pr__nfet_01v8_lvt[id]
print v(vbias) v(vcasb) v(vreset) v(src15) v(d15) v(src1) v(d1)
print @m.xt15.msky130_fd_pr__nfet_01v8[id] @m.xt1.msky130_fd_pr__nfet_01v8[id]
print @m.xp15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xp15.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xc15.msky130_fd_pr__nfet_01v8[vgs] @m.xc15.msky130_fd_pr__nfet_01v8[vdsat]
dc vc 1.10 1.60 0.02
let ds15 = v(d15) - v(src15)
let ds1 = v(d1) - v(src1)
let ik1 = -i(vk1)
let ik2 = -i(vk2)
let ic = -i(vs15)/2
let vdsc = @m.xc15.msky130_fd_pr__nfet_01v8[vdsat]
let la = v(ka) - v(d15)
let lb = v(kb) - v(d15)
let lc = v(kc) - v(d15)
wrdata window.txt ds15 ds1 ic ik1 ik2 la lb lc v(ka) v(kb) v(kc)
.endc
.end
