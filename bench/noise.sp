Outskew sense stage noise estimate from .noise in the integration phase, tap 8

* ngspice has no periodic noise analysis and its devices are silent in transient. The figures here come
* from a small-signal .noise of the sense stage frozen in mid-integration, so they are an estimate of the
* clocked comparator's noise, not a measurement of it.

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* TAIL BIAS
* across the bottom four LSBs of the window, refn to tap 4, as in the converter
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vcas vreset vdd vss outskew_bias
cwire_vbias vbias vss 135f

* SENSE STAGE
* A copy of outskew_comparator's input pair, tail, drain switches and cascodes, which must follow that
* file. en is high, and both sense nodes are held near the switching point, about 0.6 V below vdd, by
* sources whose currents are the output.
vnoisein noisein 0 dc 0.9 ac 1
vnoiseref noiseref 0 0.9
vclkhigh clkhigh 0 {vdd}
xpairin pin noisein tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.1 ad=1.74 as=0.87 pd=12.58 ps=6.29
xpairref pref noiseref tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.1 ad=1.74 as=0.87 pd=12.58 ps=6.29
xtailsw tail clkhigh tailtop vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tailtop vbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdswin din clkhigh pin vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdswref dref clkhigh pref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasin sin vcas din vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasref sref vcas dref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsin sin 0 {vdd-0.6}
vsref sref 0 {vdd-0.6}

* DIFFERENTIAL OUTPUT
* 1 V per uA of difference current, from a controlled source, which adds no noise
hdiff diffout 0 poly(2) vsin vsref 0 1e6 -1e6

* INTEGRATION TIME
* The whole comparator at tap 8 with both inputs on the tap, clkc and stop from the converter's clock
* generator. The time from clkc rising to the vin-side threshold edge is the integration time.
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.6n 10n)
rclk clksrc clkin 50
xclockgen clkin vbias phi phib clkc stop vddc vss outskew_clockgen
vtrim trim 0 0
vtap tap 0 0.9
rin tap vin 1k
xdut vin tap clkc stop vbias vcas vreset trim trim trim trim dout vdd vss outskew_comparator
xload clkc dout vss vss vddc vddc q sky130_fd_sc_hd__dfxtp_1

* POLY RESISTOR CHECK
* a res_high_po strip fed by a noiseless current source, to show that the kit's resistor is noisy
iprobe 0 probe dc 1u ac 1
xprobe probe 0 vss sky130_fd_pr__res_high_po w=0.35 l=10
btemper celsius 0 v = temper

.tran 10p 6n

.control
* Vectors belong to the plot that is current when they are made, so results that later analyses need
* are kept as variables.
run
let half = v(vdd)[0] / 2
meas tran clkc_rise when v(clkc)=$&half rise=1
meas tran sense_fall when v(xdut.ain)=$&half rise=1
let integration = (sense_fall - clkc_rise) * 1e9
let bandwidth = 1 / (2 * (sense_fall - clkc_rise))
let bandwidth_mhz = bandwidth / 1e6
set integration_ns = $&integration
set band = $&bandwidth
set band_mhz = $&bandwidth_mhz

* OPERATING POINT
op
let current = abs(i(vsin)) * 1e6
let resistance = v(probe) / 1u
let kelvin = v(celsius) + 273.15
set pair_current_ua = $&current
set probe_ohm = $&resistance
set kelvin = $&kelvin

* NOISE OF THE SENSE STAGE
* from 1 kHz, below which a trim found once sees the pair's flicker as offset
noise v(diffout) vnoisein dec 20 1k $band
setplot noise2
let total = inoise_total * 1e6
set noise_uv_rms = $&total
setplot noise1
let top = inoise_spectrum[length(inoise_spectrum) - 1] * 1e9
set density_top_nv = $&top

* POLY RESISTOR
noise v(probe) iprobe dec 10 1meg 10meg
setplot noise3
let ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * $kelvin * $probe_ohm)
set poly_noise_ratio = $&ratio

echo "integration_ns = $integration_ns"
echo "band_mhz = $band_mhz"
echo "pair_current_ua = $pair_current_ua"
echo "noise_uv_rms = $noise_uv_rms"
echo "density_top_nv = $density_top_nv"
echo "probe_ohm = $probe_ohm"
echo "poly_noise_ratio = $poly_noise_ratio"
.endc
.end
