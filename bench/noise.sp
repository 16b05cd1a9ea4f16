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
xbias biaslo biashi vbias vdd vss outskew_bias
cwire_vbias vbias vss 135f

* SENSE STAGE
* A copy of outskew_comparator's input pair, tail and clkc switches, which must follow that file. clkc
* is high, and both sense nodes are held at mid-swing by sources whose currents are the output.
vnoisein noisein 0 dc 0.9 ac 1
vnoiseref noiseref 0 0.9
vclkhigh clkhigh 0 {vdd}
xpairin din noisein tail vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.6 ad=1.57 as=0.81 pd=11.38 ps=5.7
xpairref dref noiseref tail vss sky130_fd_pr__nfet_01v8_lvt w=5.4 l=0.6 ad=1.57 as=0.81 pd=11.38 ps=5.7
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswin sin clkhigh din vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswref sref clkhigh dref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsin sin 0 {vdd/2}
vsref sref 0 {vdd/2}

* DIFFERENTIAL OUTPUT
* 1 V per uA of difference current, from a controlled source, which adds no noise
hdiff diffout 0 poly(2) vsin vsref 0 1e6 -1e6

* INTEGRATION TIME
* The whole comparator at tap 8 with both inputs on the tap, clkc from a kit buffer. The time from clkc
* rising to its vin-side sense node reaching mid-swing is the integration time.
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.6n 10n)
rclk clksrc clkin 50
xclkbuf clkin vss vss vddc vddc clkc sky130_fd_sc_hd__buf_2
vtrim trim 0 0
vtap tap 0 0.9
rin tap vin 1k
xdut vin tap clkc vbias trim trim trim trim dout vdd vss outskew_comparator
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
meas tran sense_fall when v(xdut.sin)=$&half fall=1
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
