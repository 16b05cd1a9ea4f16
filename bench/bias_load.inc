* REFERENCES
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2
vss vss 0 0

* INPUT
* held near tap 8 through 1 kOhm on a 1.5 pF MIM capacitor, so that slices decide at every distance from their taps
vinsrc vinsrc 0 0.905
rin vinsrc vin 1k
xhold vin vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* TRIM AT CENTRE CODE
vtrim trim 0 0

* BIAS, LADDER AND SLICES
xbias refn tap4 vbias vcas vreset vdd vss outskew_bias
xbottom1 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom2 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom3 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom4 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xslice1 vin tap1 tap2 clkc stop vbias vcas vreset trim trim trim trim d1 vdd vss outskew_slice
xslice2 vin tap2 tap3 clkc stop vbias vcas vreset trim trim trim trim d2 vdd vss outskew_slice
xslice3 vin tap3 tap4 clkc stop vbias vcas vreset trim trim trim trim d3 vdd vss outskew_slice
xslice4 vin tap4 tap5 clkc stop vbias vcas vreset trim trim trim trim d4 vdd vss outskew_slice
xslice5 vin tap5 tap6 clkc stop vbias vcas vreset trim trim trim trim d5 vdd vss outskew_slice
xslice6 vin tap6 tap7 clkc stop vbias vcas vreset trim trim trim trim d6 vdd vss outskew_slice
xslice7 vin tap7 tap8 clkc stop vbias vcas vreset trim trim trim trim d7 vdd vss outskew_slice
xslice8 vin tap8 tap9 clkc stop vbias vcas vreset trim trim trim trim d8 vdd vss outskew_slice
xslice9 vin tap9 tap10 clkc stop vbias vcas vreset trim trim trim trim d9 vdd vss outskew_slice
xslice10 vin tap10 tap11 clkc stop vbias vcas vreset trim trim trim trim d10 vdd vss outskew_slice
xslice11 vin tap11 tap12 clkc stop vbias vcas vreset trim trim trim trim d11 vdd vss outskew_slice
xslice12 vin tap12 tap13 clkc stop vbias vcas vreset trim trim trim trim d12 vdd vss outskew_slice
xslice13 vin tap13 tap14 clkc stop vbias vcas vreset trim trim trim trim d13 vdd vss outskew_slice
xslice14 vin tap14 tap15 clkc stop vbias vcas vreset trim trim trim trim d14 vdd vss outskew_slice
xslice15 vin tap15 refp clkc stop vbias vcas vreset trim trim trim trim d15 vdd vss outskew_slice
cwire_vbias vbias vss 45f

* ENCODER INPUT LOADS
xload1 d1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1
xload2 d2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1
xload3 d3 vss vss vdd vdd nc3 sky130_fd_sc_hd__inv_1
xload4 d4 vss vss vdd vdd nc4 sky130_fd_sc_hd__inv_1
xload5 d5 vss vss vdd vdd nc5 sky130_fd_sc_hd__inv_1
xload6 d6 vss vss vdd vdd nc6 sky130_fd_sc_hd__inv_1
xload7 d7 vss vss vdd vdd nc7 sky130_fd_sc_hd__inv_1
xload8 d8 vss vss vdd vdd nc8 sky130_fd_sc_hd__inv_1
xload9 d9 vss vss vdd vdd nc9 sky130_fd_sc_hd__inv_1
xload10 d10 vss vss vdd vdd nc10 sky130_fd_sc_hd__inv_1
xload11 d11 vss vss vdd vdd nc11 sky130_fd_sc_hd__inv_1
xload12 d12 vss vss vdd vdd nc12 sky130_fd_sc_hd__inv_1
xload13 d13 vss vss vdd vdd nc13 sky130_fd_sc_hd__inv_1
xload14 d14 vss vss vdd vdd nc14 sky130_fd_sc_hd__inv_1
xload15 d15 vss vss vdd vdd nc15 sky130_fd_sc_hd__inv_1
.options klu
