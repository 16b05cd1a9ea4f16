.subckt outskew_adc vin refp refn clk
+ trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3
+ trim3_0 trim3_1 trim3_2 trim3_3
+ trim4_0 trim4_1 trim4_2 trim4_3
+ trim5_0 trim5_1 trim5_2 trim5_3
+ trim6_0 trim6_1 trim6_2 trim6_3
+ trim7_0 trim7_1 trim7_2 trim7_3
+ trim8_0 trim8_1 trim8_2 trim8_3
+ trim9_0 trim9_1 trim9_2 trim9_3
+ trim10_0 trim10_1 trim10_2 trim10_3
+ trim11_0 trim11_1 trim11_2 trim11_3
+ trim12_0 trim12_1 trim12_2 trim12_3
+ trim13_0 trim13_1 trim13_2 trim13_3
+ trim14_0 trim14_1 trim14_2 trim14_3
+ trim15_0 trim15_1 trim15_2 trim15_3
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd vss

* FRONT END
xsampler vin vhold phi phib vdd vss outskew_sampler
xclockgen clk vbias phi phib clkc stop vdd vss outskew_clockgen

* TAIL BIAS
* replica across the bottom four LSBs, refn to tap 4, near tap 1 where the pair has the least headroom
xbias refn tap4 vbias vcas vreset vdd vss outskew_bias

* BOTTOM LADDER SEGMENT
* same four 5.73/1.0 strips as every slice, 32 Ohm
xbottom1 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom2 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom3 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom4 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0

* SLICES
* slice k compares against tap k and carries the segment up to tap k+1
xslice1 vhold tap1 tap2 clkc stop vbias vcas vreset trim1_0 trim1_1 trim1_2 trim1_3 d1 vdd vss outskew_slice
xslice2 vhold tap2 tap3 clkc stop vbias vcas vreset trim2_0 trim2_1 trim2_2 trim2_3 d2 vdd vss outskew_slice
xslice3 vhold tap3 tap4 clkc stop vbias vcas vreset trim3_0 trim3_1 trim3_2 trim3_3 d3 vdd vss outskew_slice
xslice4 vhold tap4 tap5 clkc stop vbias vcas vreset trim4_0 trim4_1 trim4_2 trim4_3 d4 vdd vss outskew_slice
xslice5 vhold tap5 tap6 clkc stop vbias vcas vreset trim5_0 trim5_1 trim5_2 trim5_3 d5 vdd vss outskew_slice
xslice6 vhold tap6 tap7 clkc stop vbias vcas vreset trim6_0 trim6_1 trim6_2 trim6_3 d6 vdd vss outskew_slice
xslice7 vhold tap7 tap8 clkc stop vbias vcas vreset trim7_0 trim7_1 trim7_2 trim7_3 d7 vdd vss outskew_slice
xslice8 vhold tap8 tap9 clkc stop vbias vcas vreset trim8_0 trim8_1 trim8_2 trim8_3 d8 vdd vss outskew_slice
xslice9 vhold tap9 tap10 clkc stop vbias vcas vreset trim9_0 trim9_1 trim9_2 trim9_3 d9 vdd vss outskew_slice
xslice10 vhold tap10 tap11 clkc stop vbias vcas vreset trim10_0 trim10_1 trim10_2 trim10_3 d10 vdd vss outskew_slice
xslice11 vhold tap11 tap12 clkc stop vbias vcas vreset trim11_0 trim11_1 trim11_2 trim11_3 d11 vdd vss outskew_slice
xslice12 vhold tap12 tap13 clkc stop vbias vcas vreset trim12_0 trim12_1 trim12_2 trim12_3 d12 vdd vss outskew_slice
xslice13 vhold tap13 tap14 clkc stop vbias vcas vreset trim13_0 trim13_1 trim13_2 trim13_3 d13 vdd vss outskew_slice
xslice14 vhold tap14 tap15 clkc stop vbias vcas vreset trim14_0 trim14_1 trim14_2 trim14_3 d14 vdd vss outskew_slice
xslice15 vhold tap15 refp clkc stop vbias vcas vreset trim15_0 trim15_1 trim15_2 trim15_3 d15 vdd vss outskew_slice

* WIRE ESTIMATES
* vhold, clkc, stop and vbias spine along fifteen slices, about 300 um of met2 each, plus 40 um inside each slice.
* The slice's own share sits here, so the drawn slice carries no ideal capacitor for LVS.
cwire_vhold vhold vss 135f
cwire_clkc clkc vss 135f
cwire_stop stop vss 135f
cwire_vbias vbias vss 135f
cwire_tap1 tap1 vss 4f
cwire_tap2 tap2 vss 4f
cwire_tap3 tap3 vss 4f
cwire_tap4 tap4 vss 4f
cwire_tap5 tap5 vss 4f
cwire_tap6 tap6 vss 4f
cwire_tap7 tap7 vss 4f
cwire_tap8 tap8 vss 4f
cwire_tap9 tap9 vss 4f
cwire_tap10 tap10 vss 4f
cwire_tap11 tap11 vss 4f
cwire_tap12 tap12 vss 4f
cwire_tap13 tap13 vss 4f
cwire_tap14 tap14 vss 4f
cwire_tap15 tap15 vss 4f
.ends
