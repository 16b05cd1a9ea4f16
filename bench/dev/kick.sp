clkc edge kick on the pair gates and charge drawn from vcas

vdd vdd 0 {vdd}
vss vss 0 0

vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclk clk vbias phi phib clkc stop vdd vss outskew_clockgen
cwire_clkc clkc vss 250f
cwire_stop stop vss 135f

vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcasbias vreset vdd vss outskew_bias
vcas vcas vcasbias 0

vtrim t 0 0
vinsrc vinsrc 0 0.9
rin vinsrc vin 1k
vrefsrc vrefsrc 0 0.9
rref vrefsrc vref 32
xdut vin vref clkc stop vbias vcas vreset t t t t dout vdd vss outskew_comparator

.tran 10p 30n
.options klu rshunt=1e12
.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran tc when v(clkc)=$&half rise=1 td=20n
meas tran ts when v(stop)=$&half rise=1 td=20n
meas tran tf when v(clkc)=$&half fall=1 td=20n
let a = tc - 0.2e-9
let b = tc + 0.8e-9
let c = ts - 0.1e-9
let d = ts + 0.8e-9
let e = tf - 0.1e-9
let f = tf + 0.8e-9
meas tran qedge integ i(vinsrc) from=$&a to=$&b
meas tran qstop integ i(vinsrc) from=$&c to=$&d
meas tran qfall integ i(vinsrc) from=$&e to=$&f
meas tran vinpk max v(vin) from=$&a to=$&b
meas tran vinmin min v(vin) from=$&a to=$&b
let g = tc + 4e-9
meas tran qcas integ i(vcas) from=$&a to=$&d
meas tran qcasmax max i(vcas) from=$&a to=$&d
meas tran vcasbefore find v(vcas) at=$&a
meas tran vcashi max v(vcas) from=$&a to=$&d
meas tran vcaslo min v(vcas) from=$&a to=$&d
let up = (vcashi - vcasbefore) * 1e6
let down = (vcasbefore - vcaslo) * 1e6
print up down
let qe = qedge * 1e15
let qs = qstop * 1e15
let qf = qfall * 1e15
print qe qs qf
.endc
.end
