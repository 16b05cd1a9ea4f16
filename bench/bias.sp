Outskew tail bias: start-up from a vdd ramp, kick from fifteen clocked slices, replica I/gm, loop phase margin

.param tramp=1u tstop=2u

* SUPPLY, REFERENCES AND CLOCK
* In the transient vdd ramps from 0 V in 1 us while the clock runs. clkc rises about 1.2 ns after
* each 10 ns boundary. The loop-gain run takes the supply's DC value.
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clkin 50
xclkbuf clkin vss vss vdd vdd clkc sky130_fd_sc_hd__buf_8
vss vss 0 0

* INPUT
* held near tap 8 through 1 kOhm on a 1.5 pF MIM capacitor, so that slices decide at every distance from their taps
vinsrc vinsrc 0 0.905
rin vinsrc vin 1k
xhold vin vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* TRIM AT CENTRE CODE
vtrim trim 0 0

* BIAS, LADDER AND SLICES
xbias refn tap4 vbias vdd vss outskew_bias
xbottom1 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom2 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom3 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xbottom4 tap1 refn vss sky130_fd_pr__res_high_po w=5.73 l=1.0
xslice1 vin tap1 tap2 clkc vbias trim trim trim trim d1 vdd vss outskew_slice
xslice2 vin tap2 tap3 clkc vbias trim trim trim trim d2 vdd vss outskew_slice
xslice3 vin tap3 tap4 clkc vbias trim trim trim trim d3 vdd vss outskew_slice
xslice4 vin tap4 tap5 clkc vbias trim trim trim trim d4 vdd vss outskew_slice
xslice5 vin tap5 tap6 clkc vbias trim trim trim trim d5 vdd vss outskew_slice
xslice6 vin tap6 tap7 clkc vbias trim trim trim trim d6 vdd vss outskew_slice
xslice7 vin tap7 tap8 clkc vbias trim trim trim trim d7 vdd vss outskew_slice
xslice8 vin tap8 tap9 clkc vbias trim trim trim trim d8 vdd vss outskew_slice
xslice9 vin tap9 tap10 clkc vbias trim trim trim trim d9 vdd vss outskew_slice
xslice10 vin tap10 tap11 clkc vbias trim trim trim trim d10 vdd vss outskew_slice
xslice11 vin tap11 tap12 clkc vbias trim trim trim trim d11 vdd vss outskew_slice
xslice12 vin tap12 tap13 clkc vbias trim trim trim trim d12 vdd vss outskew_slice
xslice13 vin tap13 tap14 clkc vbias trim trim trim trim d13 vdd vss outskew_slice
xslice14 vin tap14 tap15 clkc vbias trim trim trim trim d14 vdd vss outskew_slice
xslice15 vin tap15 refp clkc vbias trim trim trim trim d15 vdd vss outskew_slice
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

* LOOP BREAK
* For the loop gain the replica's sense resistor is opened, the inductor closes the loop at DC only,
* and the injection capacitor, negligible in the transient, drives the replica's tail gate. The
* nodeset steers the loop-gain operating point away from the unpowered solution.
lbreak vbias xbias.sense 1e9
.nodeset v(vbias)=0.75
cinject inject xbias.sense 1e-18
vinject inject 0 dc 0 ac 1

* KLU gave the same start-up, kick and phase margin at all three corners as the default solver, in
* less than half the CPU time.
.tran 20p {tstop} 0 0.2n
.options klu
.save v(vbias) v(clkc) v(tap4) v(refn) v(xbias.sense)

.control
let settleband = 0.01
let rampend = 1u
let runend = 2u
let final = 0
let ratio = 0
let i_over_gm = 0
let kick = 0
let settled = 0
let startup = 0
let margin = 0
run

* SETTLED LINE AND REPLICA
* vbias is read 0.9 ns after a 10 ns boundary, before clkc rises, in the last three cycles
let tbefore = runend - 29.1n
let tafter = runend - 19.1n
let tfinal = runend - 9.1n
meas tran before find v(vbias) at=$&tbefore
meas tran after find v(vbias) at=$&tafter
meas tran vfinal find v(vbias) at=$&tfinal
meas tran highest max v(vbias) from=$&tbefore to=$&tafter
meas tran lowest min v(vbias) from=$&tbefore to=$&tafter
meas tran span find v(tap4) at=$&tfinal
meas tran bottom find v(refn) at=$&tfinal
let final = vfinal
let ihi = @m.xbias.xrephi1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xrephi2.msky130_fd_pr__nfet_01v8_lvt[id]
let ilo = @m.xbias.xreplo1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xbias.xreplo2.msky130_fd_pr__nfet_01v8_lvt[id]
let ratio = ihi / ilo
let i_over_gm = 1000 * (span - bottom) / ln(ratio)
let kick = 1000 * max(highest - before, before - lowest)
let settled = 1000 * abs(after - before)

* START-UP
* last time vbias is outside 1 % of its final value, counted from the end of the supply ramp
let outside = abs(v(vbias) - final) gt settleband * final
let lastout = vecmax(outside * time)
let startup = (lastout - rampend) * 1e9

echo "vbias_final_v = $&final"
echo "replica_ratio = $&ratio"
echo "i_over_gm_mv = $&i_over_gm"
echo "kick_mv = $&kick"
echo "settled_mv = $&settled"
echo "startup_ns = $&startup"

* LOOP GAIN
alter r.xbias.xrsense.rbody resistance = 1e12
alter r.xbias.xrsense.rhead resistance = 1e12
alter cinject capacitance = 1
ac dec 20 1k 1g
let loopgain = -v(vbias) / v(xbias.sense)
let gainmag = db(loopgain)
let gainphase = 180 / pi * cph(loopgain)
meas ac dc_gain_db find gainmag at=1k
meas ac unity_hz when gainmag=0 fall=1
meas ac unity_phase find gainphase when gainmag=0 fall=1
let margin = 180 + unity_phase
echo "phase_margin_deg = $&margin"
.endc
.end
