comparator memory probe at tap 8
vdd vdd 0 {vdd}
vss vss 0 0
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclk clk vbias phi phib clkc stop vdd vss outskew_clockgen
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias
vtrim t 0 0
* periods start at 6.1 ns + k*10 ns (input moves in precharge); clkc rises near 1.3 ns + k*10 ns
* k: 0 warm, 1 top, 2 probe, 3 bottom, 4 probe, 5 probe+1mV, 6 probe-1mV
.param p=0.9002
vinsrc vinsrc 0 pwl(0 0.9 6.1n 0.9 6.2n 1.028 16.1n 1.028 16.2n {p} 26.1n {p} 26.2n 0.772 36.1n 0.772 36.2n {p} 46.1n {p} 46.2n {p+0.001} 56.1n {p+0.001} 56.2n {p-0.001} 70n {p-0.001})
rin vinsrc vin 1k
vref vref 0 0.9
xdut vin vref clkc stop vbias vcas vreset t t t t dout vdd vss outskew_comparator
xload clkc dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
.tran 20p 70n 0 0.05n
.options klu
.control
run
let half = 0.9
meas tran a2 when v(xdut.sin)=1.3 fall=1 td=20n
meas tran b2 when v(xdut.sref)=1.3 fall=1 td=20n
meas tran a4 when v(xdut.sin)=1.3 fall=1 td=40n
meas tran b4 when v(xdut.sref)=1.3 fall=1 td=40n
meas tran a5 when v(xdut.sin)=1.3 fall=1 td=50n
meas tran b5 when v(xdut.sref)=1.3 fall=1 td=50n
meas tran a6 when v(xdut.sin)=1.3 fall=1 td=60n
meas tran b6 when v(xdut.sref)=1.3 fall=1 td=60n
let s2 = (b2-a2)*1e12
let s4 = (b4-a4)*1e12
let s5 = (b5-a5)*1e12
let s6 = (b6-a6)*1e12
let gain = (s5-s6)/2
let mem = (s2-s4)/gain
echo "spread_after_top_ps = $&s2"
echo "spread_after_bottom_ps = $&s4"
echo "time_gain_ps_per_mv = $&gain"
echo "memory_mv = $&mem"
wrdata mem.txt v(xdut.sin) v(xdut.sref) v(xdut.tail) v(xdut.din) v(xdut.pin) v(xdut.dref) v(xdut.pref) v(vin)
.endc
.end
