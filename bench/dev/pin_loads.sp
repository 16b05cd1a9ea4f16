Pin loads of one comparator on the lines that it shares, from small-signal currents
* Each shared pin of one schematic comparator is driven by a copy of its line's level plus a 1 V AC probe,
* one probe at a time, and its load is the probe current's imaginary part over 2 pi f at 1 MHz. The
* levels come from the schematic bias; trim at centre code, vin and tap_lo at tap 8, clkc and stop
* at the levels of one phase (clkc_level, stop_level: 0 or {vdd}). Run with a signoff header and
* the comparator's netlists included first, once a phase and corner: the largest load of each pin over
* the phases sets the stand-in slice of bench/slice_standin.inc.

vdd vdd 0 {vdd}
vss vss 0 0
vrefn refn 0 0.772
vtap4 tap4 0 0.836
xbias refn tap4 vbias_line vcas_line vreset_line vdd vss outskew_bias
vtrim trim 0 0

evbias vbias_copy 0 vbias_line 0 1
evcas vcas_copy 0 vcas_line 0 1
evreset vreset_copy 0 vreset_line 0 1
vpbias vbias vbias_copy dc 0 ac 0
vpcas vcas vcas_copy dc 0 ac 0
vpreset vreset vreset_copy dc 0 ac 0
vpvin vin 0 dc 0.9 ac 0
vptap tap_lo 0 dc 0.9 ac 0
vpclkc clkc 0 dc {clkc_level} ac 0
vpstop stop 0 dc {stop_level} ac 0
xcomp vin tap_lo clkc stop vbias vcas vreset trim trim trim trim dout vdd vss outskew_comparator

.control
op
alter @vpbias[acmag]=1
alter @vpcas[acmag]=0
alter @vpreset[acmag]=0
alter @vpvin[acmag]=0
alter @vptap[acmag]=0
alter @vpclkc[acmag]=0
alter @vpstop[acmag]=0
ac lin 1 1meg 1meg
let cload = -imag(i(vpbias))/(2*pi*1e6)*1e15
echo "vbias_ff = $&cload"
alter @vpbias[acmag]=0
alter @vpcas[acmag]=1
alter @vpreset[acmag]=0
alter @vpvin[acmag]=0
alter @vptap[acmag]=0
alter @vpclkc[acmag]=0
alter @vpstop[acmag]=0
ac lin 1 1meg 1meg
let cload = -imag(i(vpcas))/(2*pi*1e6)*1e15
echo "vcas_ff = $&cload"
alter @vpbias[acmag]=0
alter @vpcas[acmag]=0
alter @vpreset[acmag]=1
alter @vpvin[acmag]=0
alter @vptap[acmag]=0
alter @vpclkc[acmag]=0
alter @vpstop[acmag]=0
ac lin 1 1meg 1meg
let cload = -imag(i(vpreset))/(2*pi*1e6)*1e15
echo "vreset_ff = $&cload"
alter @vpbias[acmag]=0
alter @vpcas[acmag]=0
alter @vpreset[acmag]=0
alter @vpvin[acmag]=1
alter @vptap[acmag]=0
alter @vpclkc[acmag]=0
alter @vpstop[acmag]=0
ac lin 1 1meg 1meg
let cload = -imag(i(vpvin))/(2*pi*1e6)*1e15
echo "vin_ff = $&cload"
alter @vpbias[acmag]=0
alter @vpcas[acmag]=0
alter @vpreset[acmag]=0
alter @vpvin[acmag]=0
alter @vptap[acmag]=1
alter @vpclkc[acmag]=0
alter @vpstop[acmag]=0
ac lin 1 1meg 1meg
let cload = -imag(i(vptap))/(2*pi*1e6)*1e15
echo "tap_lo_ff = $&cload"
alter @vpbias[acmag]=0
alter @vpcas[acmag]=0
alter @vpreset[acmag]=0
alter @vpvin[acmag]=0
alter @vptap[acmag]=0
alter @vpclkc[acmag]=1
alter @vpstop[acmag]=0
ac lin 1 1meg 1meg
let cload = -imag(i(vpclkc))/(2*pi*1e6)*1e15
echo "clkc_ff = $&cload"
alter @vpbias[acmag]=0
alter @vpcas[acmag]=0
alter @vpreset[acmag]=0
alter @vpvin[acmag]=0
alter @vptap[acmag]=0
alter @vpclkc[acmag]=0
alter @vpstop[acmag]=1
ac lin 1 1meg 1meg
let cload = -imag(i(vpstop))/(2*pi*1e6)*1e15
echo "stop_ff = $&cload"
.endc
