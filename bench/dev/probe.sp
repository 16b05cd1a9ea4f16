third comparator first probe

vdd vdd 0 {vdd}
vss vss 0 0

vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclk clk vbias phi phib clkc stop vdd vss outskew_clockgen

vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias

vtrim t 0 0
vinsrc vinsrc 0 pwl(0 0.901 10.5n 0.901 10.6n 0.899 20.5n 0.899 20.6n 0.9 40n 0.9)
rin vinsrc vin 1k
vref vref 0 0.9
xdut vin vref clkc stop vbias vcas vreset t t t t dout vdd vss outskew_comparator
xload clkc dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1

.tran 20p 40n
.options klu
.control
run
meas tran vb find v(vbias) at=39n
meas tran vc find v(vcas) at=39n
meas tran vr find v(vreset) at=39n
meas tran vtail find v(xdut.tail) at=13n
meas tran vmv find v(xbias.vm) at=39n
let itl = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
print itl
let irt = @m.xbias.xreptail.msky130_fd_pr__nfet_01v8[id]
print irt
meas tran id avg i(vdd) from=10n to=20n
let half = 0.9
meas tran tsin when v(xdut.sin)=1.2 fall=1 td=10n
meas tran tsref when v(xdut.sref)=1.2 fall=1 td=10n
meas tran tclkc when v(clkc)=0.9 rise=1 td=10n
meas tran tstop when v(stop)=0.9 rise=1 td=10n
meas tran tain when v(xdut.ain)=0.9 rise=1 td=10n
meas tran taref when v(xdut.aref)=0.9 rise=1 td=10n
meas tran tdout when v(dout)=0.9 cross=1 td=10n
meas tran smin min v(xdut.sin) from=10n to=20n
meas tran xmin min v(xdut.xthin.x) from=10n to=20n
meas tran xmax max v(xdut.xthin.x) from=10n to=20n
meas tran dmin min v(xdut.din) from=12n to=14n
meas tran tmin min v(xdut.tail) from=11n to=16n
meas tran tmax max v(xdut.tail) from=11n to=16n
meas tran dmax max v(xdut.din) from=12n to=14n
meas tran d2 find v(dout) at=20n
meas tran d3 find v(dout) at=30n
meas tran d4 find v(dout) at=40n
wrdata probe.txt v(xdut.tail) v(xdut.sin) v(xdut.sref) v(xdut.xthin.x) v(xdut.xthref.x) v(xdut.ain) v(xdut.aref) v(dout) v(clkc) v(stop) v(xdut.din) v(xdut.dref) v(vin)
.endc
.end
