trim code change in a running transient, tap 8

vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclock clk vbias phi phib clkc stop vdd vss outskew_clockgen
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vinsrc vinsrc 0 0.95
rin vinsrc vin 1k
vref vref 0 0.9
xdut vin vref clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss outskew_comparator
xload clkc dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.options gminsteps=0 klu rshunt=1e12 reltol=3e-4

.control
save @m.xdut.xthin.xresetn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xthin.xreset.msky130_fd_pr__pfet_01v8_lvt[id] v(vreset) v(xdut.xthin.clkcb) v(clkc) v(stop) v(xdut.sin) v(xdut.sref) v(xdut.xthin.x) v(xdut.xthref.x) v(xdut.ain) v(xdut.aref) v(dout) v(xdut.xthin.t3f) v(xdut.xthin.t3m) v(xdut.xthin.t3d)
let supply = @vdd[dc]
let when = 27e-9
stop when time > $&when
tran 20p 80e-9 0 0.1n
delete all
alter vtrim3 dc = $&supply
resume
let t = 0
let k = 0
while k < 8
  let t = 11e-9 + k * 10e-9
  meas tran sa find v(xdut.sin) at=$&t
  meas tran sr find v(xdut.sref) at=$&t
  meas tran xa find v(xdut.xthin.x) at=$&t
  meas tran xr find v(xdut.xthref.x) at=$&t
  meas tran f find v(xdut.xthin.t3f) at=$&t
  meas tran m find v(xdut.xthin.t3m) at=$&t
  meas tran d find v(dout) at=$&t
  let tp = t - 2e-9
  meas tran xp find v(xdut.xthin.x) at=$&tp
  meas tran cp find v(clkc) at=$&tp
  meas tran cbp find v(xdut.xthin.clkcb) at=$&tp
  meas tran vrp find v(vreset) at=$&tp
  meas tran irn find @m.xdut.xthin.xresetn.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tp
  meas tran irp find @m.xdut.xthin.xreset.msky130_fd_pr__pfet_01v8_lvt[id] at=$&tp
  echo "precharge irn $&irn irp $&irp x $&xp clkc $&cp clkcb $&cbp vreset $&vrp"
  let t = t + 2.5e-9
  meas tran sa2 find v(xdut.sin) at=$&t
  meas tran sr2 find v(xdut.sref) at=$&t
  meas tran xa2 find v(xdut.xthin.x) at=$&t
  meas tran xr2 find v(xdut.xthref.x) at=$&t
  meas tran aa find v(xdut.ain) at=$&t
  meas tran ar find v(xdut.aref) at=$&t
  echo "cycle $&k start s $&sa $&sr x $&xa $&xr f $&f m $&m dout $&d | mid s $&sa2 $&sr2 x $&xa2 $&xr2 a $&aa $&ar"
  let k = k + 1
end
.endc
.end
