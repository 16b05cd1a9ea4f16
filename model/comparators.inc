* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2

* CLOCK
* High from the operating point (precharge), falls at 0.5 ns, rises 5 ns later, as in the converter.
vclk clksrc 0 pulse({vdd} 0 0.5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
xclockgen clk vbias phi phib clkc stop vdd 0 outskew_clockgen

* SAMPLER AS THE CLOCK GENERATOR'S LOAD
vsampler sampler_in 0 0.9
xsampler sampler_in sampler_hold phi phib vdd 0 outskew_sampler

* TAIL BIAS AND BOTTOM LADDER SEGMENT
xbias refn tap4 vbias vcas vreset vdd 0 outskew_bias
xbottom1 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom2 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom3 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom4 tap1 refn 0 sky130_fd_pr__res_high_po w=5.73 l=1.0

* SLICES
* Each comparator has its own input through 1 kOhm and its own trim pins.
vlevel1 level1 0 0.788
rin1 level1 in1 1k
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 0
vtrim1_3 trim1_3 0 0
xslice1 in1 tap1 tap2 clkc stop vbias vcas vreset trim1_0 trim1_1 trim1_2 trim1_3 d1 vdd 0 outskew_slice
vlevel2 level2 0 0.804
rin2 level2 in2 1k
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 0
vtrim2_3 trim2_3 0 0
xslice2 in2 tap2 tap3 clkc stop vbias vcas vreset trim2_0 trim2_1 trim2_2 trim2_3 d2 vdd 0 outskew_slice
vlevel3 level3 0 0.820
rin3 level3 in3 1k
vtrim3_0 trim3_0 0 0
vtrim3_1 trim3_1 0 0
vtrim3_2 trim3_2 0 0
vtrim3_3 trim3_3 0 0
xslice3 in3 tap3 tap4 clkc stop vbias vcas vreset trim3_0 trim3_1 trim3_2 trim3_3 d3 vdd 0 outskew_slice
vlevel4 level4 0 0.836
rin4 level4 in4 1k
vtrim4_0 trim4_0 0 0
vtrim4_1 trim4_1 0 0
vtrim4_2 trim4_2 0 0
vtrim4_3 trim4_3 0 0
xslice4 in4 tap4 tap5 clkc stop vbias vcas vreset trim4_0 trim4_1 trim4_2 trim4_3 d4 vdd 0 outskew_slice
vlevel5 level5 0 0.852
rin5 level5 in5 1k
vtrim5_0 trim5_0 0 0
vtrim5_1 trim5_1 0 0
vtrim5_2 trim5_2 0 0
vtrim5_3 trim5_3 0 0
xslice5 in5 tap5 tap6 clkc stop vbias vcas vreset trim5_0 trim5_1 trim5_2 trim5_3 d5 vdd 0 outskew_slice
vlevel6 level6 0 0.868
rin6 level6 in6 1k
vtrim6_0 trim6_0 0 0
vtrim6_1 trim6_1 0 0
vtrim6_2 trim6_2 0 0
vtrim6_3 trim6_3 0 0
xslice6 in6 tap6 tap7 clkc stop vbias vcas vreset trim6_0 trim6_1 trim6_2 trim6_3 d6 vdd 0 outskew_slice
vlevel7 level7 0 0.884
rin7 level7 in7 1k
vtrim7_0 trim7_0 0 0
vtrim7_1 trim7_1 0 0
vtrim7_2 trim7_2 0 0
vtrim7_3 trim7_3 0 0
xslice7 in7 tap7 tap8 clkc stop vbias vcas vreset trim7_0 trim7_1 trim7_2 trim7_3 d7 vdd 0 outskew_slice
vlevel8 level8 0 0.900
rin8 level8 in8 1k
vtrim8_0 trim8_0 0 0
vtrim8_1 trim8_1 0 0
vtrim8_2 trim8_2 0 0
vtrim8_3 trim8_3 0 0
xslice8 in8 tap8 tap9 clkc stop vbias vcas vreset trim8_0 trim8_1 trim8_2 trim8_3 d8 vdd 0 outskew_slice
vlevel9 level9 0 0.916
rin9 level9 in9 1k
vtrim9_0 trim9_0 0 0
vtrim9_1 trim9_1 0 0
vtrim9_2 trim9_2 0 0
vtrim9_3 trim9_3 0 0
xslice9 in9 tap9 tap10 clkc stop vbias vcas vreset trim9_0 trim9_1 trim9_2 trim9_3 d9 vdd 0 outskew_slice
vlevel10 level10 0 0.932
rin10 level10 in10 1k
vtrim10_0 trim10_0 0 0
vtrim10_1 trim10_1 0 0
vtrim10_2 trim10_2 0 0
vtrim10_3 trim10_3 0 0
xslice10 in10 tap10 tap11 clkc stop vbias vcas vreset trim10_0 trim10_1 trim10_2 trim10_3 d10 vdd 0 outskew_slice
vlevel11 level11 0 0.948
rin11 level11 in11 1k
vtrim11_0 trim11_0 0 0
vtrim11_1 trim11_1 0 0
vtrim11_2 trim11_2 0 0
vtrim11_3 trim11_3 0 0
xslice11 in11 tap11 tap12 clkc stop vbias vcas vreset trim11_0 trim11_1 trim11_2 trim11_3 d11 vdd 0 outskew_slice
vlevel12 level12 0 0.964
rin12 level12 in12 1k
vtrim12_0 trim12_0 0 0
vtrim12_1 trim12_1 0 0
vtrim12_2 trim12_2 0 0
vtrim12_3 trim12_3 0 0
xslice12 in12 tap12 tap13 clkc stop vbias vcas vreset trim12_0 trim12_1 trim12_2 trim12_3 d12 vdd 0 outskew_slice
vlevel13 level13 0 0.980
rin13 level13 in13 1k
vtrim13_0 trim13_0 0 0
vtrim13_1 trim13_1 0 0
vtrim13_2 trim13_2 0 0
vtrim13_3 trim13_3 0 0
xslice13 in13 tap13 tap14 clkc stop vbias vcas vreset trim13_0 trim13_1 trim13_2 trim13_3 d13 vdd 0 outskew_slice
vlevel14 level14 0 0.996
rin14 level14 in14 1k
vtrim14_0 trim14_0 0 0
vtrim14_1 trim14_1 0 0
vtrim14_2 trim14_2 0 0
vtrim14_3 trim14_3 0 0
xslice14 in14 tap14 tap15 clkc stop vbias vcas vreset trim14_0 trim14_1 trim14_2 trim14_3 d14 vdd 0 outskew_slice
vlevel15 level15 0 1.012
rin15 level15 in15 1k
vtrim15_0 trim15_0 0 0
vtrim15_1 trim15_1 0 0
vtrim15_2 trim15_2 0 0
vtrim15_3 trim15_3 0 0
xslice15 in15 tap15 refp clkc stop vbias vcas vreset trim15_0 trim15_1 trim15_2 trim15_3 d15 vdd 0 outskew_slice

* WIRE ESTIMATES
* the clkc, vbias and tap shares of the converter top
cwire_clkc clkc 0 135f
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

* ENCODER INPUT LOADS
xload1 d1 0 0 vload vload nc1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vload vload nc2 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vload vload nc3 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vload vload nc4 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vload vload nc5 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vload vload nc6 sky130_fd_sc_hd__inv_1
xload7 d7 0 0 vload vload nc7 sky130_fd_sc_hd__inv_1
xload8 d8 0 0 vload vload nc8 sky130_fd_sc_hd__inv_1
xload9 d9 0 0 vload vload nc9 sky130_fd_sc_hd__inv_1
xload10 d10 0 0 vload vload nc10 sky130_fd_sc_hd__inv_1
xload11 d11 0 0 vload vload nc11 sky130_fd_sc_hd__inv_1
xload12 d12 0 0 vload vload nc12 sky130_fd_sc_hd__inv_1
xload13 d13 0 0 vload vload nc13 sky130_fd_sc_hd__inv_1
xload14 d14 0 0 vload vload nc14 sky130_fd_sc_hd__inv_1
xload15 d15 0 0 vload vload nc15 sky130_fd_sc_hd__inv_1
