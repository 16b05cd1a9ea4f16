Outskew power by block: the power bench's thirty conversions with each block on its own supply source

* SUPPLIES
* One source a block. Every source sits at {vdd}, so the blocks see the converter's own supply, and
* the sum of the block figures is the power bench's supply_mw.
vsampler vdd_sampler 0 {vdd}
vclockgen vdd_clockgen 0 {vdd}
vbiasgen vdd_bias 0 {vdd}
vslices vdd_slices 0 {vdd}
vencoder vdd_encoder 0 {vdd}

* REFERENCES
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2

* TRIM AT CENTRE CODE
vtrim trim 0 0

* CONVERTER
* The converter's top level with its supplies split. It must follow outskew_adc, instance for instance,
* and the total_mw printed below is checked against the power bench's figure for that reason.
xsampler vin vhold phi phib vdd_sampler 0 outskew_sampler
xclockgen clk vbias phi phib clkc stop vdd_clockgen 0 outskew_clockgen
xbias refn tap4 vbias vcas vreset vdd_bias 0 outskew_bias
xbottom1 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom2 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom3 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom4 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xslice1 vhold tap1 tap2 clkc stop vbias vcas vreset trim trim trim trim d1 vdd_slices 0 outskew_slice
xslice2 vhold tap2 tap3 clkc stop vbias vcas vreset trim trim trim trim d2 vdd_slices 0 outskew_slice
xslice3 vhold tap3 tap4 clkc stop vbias vcas vreset trim trim trim trim d3 vdd_slices 0 outskew_slice
xslice4 vhold tap4 tap5 clkc stop vbias vcas vreset trim trim trim trim d4 vdd_slices 0 outskew_slice
xslice5 vhold tap5 tap6 clkc stop vbias vcas vreset trim trim trim trim d5 vdd_slices 0 outskew_slice
xslice6 vhold tap6 tap7 clkc stop vbias vcas vreset trim trim trim trim d6 vdd_slices 0 outskew_slice
xslice7 vhold tap7 tap8 clkc stop vbias vcas vreset trim trim trim trim d7 vdd_slices 0 outskew_slice
xslice8 vhold tap8 tap9 clkc stop vbias vcas vreset trim trim trim trim d8 vdd_slices 0 outskew_slice
xslice9 vhold tap9 tap10 clkc stop vbias vcas vreset trim trim trim trim d9 vdd_slices 0 outskew_slice
xslice10 vhold tap10 tap11 clkc stop vbias vcas vreset trim trim trim trim d10 vdd_slices 0 outskew_slice
xslice11 vhold tap11 tap12 clkc stop vbias vcas vreset trim trim trim trim d11 vdd_slices 0 outskew_slice
xslice12 vhold tap12 tap13 clkc stop vbias vcas vreset trim trim trim trim d12 vdd_slices 0 outskew_slice
xslice13 vhold tap13 tap14 clkc stop vbias vcas vreset trim trim trim trim d13 vdd_slices 0 outskew_slice
xslice14 vhold tap14 tap15 clkc stop vbias vcas vreset trim trim trim trim d14 vdd_slices 0 outskew_slice
xslice15 vhold tap15 refp clkc stop vbias vcas vreset trim trim trim trim d15 vdd_slices 0 outskew_slice

* WIRE ESTIMATES
cwire_vhold vhold 0 135f
cwire_clkc clkc 0 135f
cwire_stop stop 0 135f
cwire_vbias vbias 0 135f
cwire_tap1 tap1 0 4f
cwire_tap2 tap2 0 4f
cwire_tap3 tap3 0 4f
cwire_tap4 tap4 0 4f
cwire_tap5 tap5 0 4f
cwire_tap6 tap6 0 4f
cwire_tap7 tap7 0 4f
cwire_tap8 tap8 0 4f
cwire_tap9 tap9 0 4f
cwire_tap10 tap10 0 4f
cwire_tap11 tap11 0 4f
cwire_tap12 tap12 0 4f
cwire_tap13 tap13 0 4f
cwire_tap14 tap14 0 4f
cwire_tap15 tap15 0 4f

* CLOCK
vclk clksrc 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* INPUT
.param period=10n tedge=100p
.func level(n) {0.776 + 8.5m*max(0, min(29, n-2))}
.func index(t) {floor((t + 2.9n)/period)}
.func frac(t) {(t + 2.9n)/period - index(t)}
bvin vsrc 0 v = level(index(time)-1) + (level(index(time)) - level(index(time)-1))*min(1, frac(time)*period/tedge)
rvin vsrc vin 1k

* ENCODER
vrstn rstn 0 {vdd}
xencoder clk code0 code1 code2 code3 ready rstn d1 d11 d12 d13 d14 d15 d2 d3 d4 d5 d6 d7 d8 d9 d10 0 vdd_encoder
+ outskew_encoder

* RUN
* Measures are made in the control block. With .meas lines in the netlist as well, ngspice in batch mode
* ran the transient a second time after the block, and that pass failed the param measures.
.tran 20p 323n 0 0.2n
.save i(vsampler) i(vclockgen) i(vbiasgen) i(vslices) i(vencoder) v(vdd_slices) v(clk) v(code0) v(code1)
+ v(code2) v(code3)

.control
set wr_singlescale
set wr_vecnames
run
let supply = v(vdd_slices)[0]
meas tran sampler_a avg i(vsampler) from=22n to=322n
meas tran clockgen_a avg i(vclockgen) from=22n to=322n
meas tran bias_a avg i(vbiasgen) from=22n to=322n
meas tran slices_a avg i(vslices) from=22n to=322n
meas tran encoder_a avg i(vencoder) from=22n to=322n
let sampler_mw = -sampler_a * supply * 1e3
let clockgen_mw = -clockgen_a * supply * 1e3
let bias_mw = -bias_a * supply * 1e3
let slices_mw = -slices_a * supply * 1e3
let encoder_mw = -encoder_a * supply * 1e3
let total_mw = sampler_mw + clockgen_mw + bias_mw + slices_mw + encoder_mw
echo "sampler_mw = $&sampler_mw"
echo "clockgen_mw = $&clockgen_mw"
echo "bias_mw = $&bias_mw"
echo "slices_mw = $&slices_mw"
echo "encoder_mw = $&encoder_mw"
echo "total_mw = $&total_mw"

* The code bits go to a table, from which doc/sheet_data.py takes the encoder's clock-to-code delay.
wrdata power_blocks_codes.txt v(clk) v(code0) v(code1) v(code2) v(code3)
.endc
.end
