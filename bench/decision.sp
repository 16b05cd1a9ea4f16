outskew comparator decision time at 1 mV and time gain on taps 1, 8 and 15

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* CLOCK
* High is track. It falls at 1 ns and 11 ns, and the second evaluation is judged.
vclk clksrc 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
rclk clksrc clk 50
xclockgen clk vbias phi phib clkc stop vdd vss outskew_clockgen

* SAMPLER AS THE PHASES' LOAD
vsample sample 0 0.9
xsampler sample vhold phi phib vdd vss outskew_sampler

* LOAD OF THE OTHER TWELVE COMPARATORS AND THE SPINES
* gate area of twelve comparators' clkc and stop inputs, and the converter's wire estimates
xclkcloadn vss clkc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkcloadp vdd clkc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.55 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstoploadn vss stop vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xstoploadp vdd stop vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
cwire_clkc clkc vss 135f
cwire_stop stop vss 135f

* LEADING CYCLE SHAPE
* High for the first decision only, scaled per slice by its lead gain.
vshape shape 0 pwl(0 1 6.4n 1 6.5n 0)

* TRIM CODE 0
vtrim trim 0 0

* TAIL AND CASCODE BIAS
* across refn and tap 4 of the tap 1 ladder, as in the converter
xbias refn1 tapfour1 vbias vcas vreset vdd vss outskew_bias

* TAP 1
* Ladder below and above the slice as Thevenin sources, so its own segment carries the ladder current.
vrefn1 refn1 0 0.772
rlow1 refn1 tap1 34
vrefp1 refp1 0 1.028
rhigh1 refp1 tapfour1 386
rfour1 tapfour1 taphi1 64
vlevel1 level1 0 dc 0.788
elead1 lead1 level1 shape 0 0
rin1 lead1 vin1 1k
xslice1 vin1 tap1 taphi1 clkc stop vbias vcas vreset trim trim trim trim dout1 vdd vss outskew_slice
xload1 clk dout1 vss vss vddc vddc q1 sky130_fd_sc_hd__dfxtp_1

* TAP 8
* Ladder below and above the slice as Thevenin sources, so its own segment carries the ladder current.
vrefn8 refn8 0 0.772
rlow8 refn8 tap8 258
vrefp8 refp8 0 1.028
rhigh8 refp8 taphi8 226
vlevel8 level8 0 dc 0.9
elead8 lead8 level8 shape 0 0
rin8 lead8 vin8 1k
xslice8 vin8 tap8 taphi8 clkc stop vbias vcas vreset trim trim trim trim dout8 vdd vss outskew_slice
xload8 clk dout8 vss vss vddc vddc q8 sky130_fd_sc_hd__dfxtp_1

* TAP 15
* Ladder below and above the slice as Thevenin sources, so its own segment carries the ladder current.
vrefn15 refn15 0 0.772
rlow15 refn15 tap15 482
vrefp15 refp15 0 1.028
rhigh15 refp15 taphi15 2
vlevel15 level15 0 dc 1.012
elead15 lead15 level15 shape 0 0
rin15 lead15 vin15 1k
xslice15 vin15 tap15 taphi15 clkc stop vbias vcas vreset trim trim trim trim dout15 vdd vss outskew_slice
xload15 clk dout15 vss vss vddc vddc q15 sky130_fd_sc_hd__dfxtp_1

.tran 20p 16n
.options klu rshunt=1e12

.control
let low1 = 0
let high1 = 0
let low8 = 0
let high8 = 0
let low15 = 0
let high15 = 0
let step = 0
let worst = 0
let half = 0
let edge = 0
let level1 = 0
let level8 = 0
let level15 = 0
* Results are elements of one vector made before the first run, because a vector that a later
* run's plot creates is not seen from the next one.
let results = vector(8)
let results[7] = 9
let offsets = vector(4)
let offsets[0] = 0.001
let offsets[1] = -0.001
let offsets[2] = 0.003
let offsets[3] = -0.003
let leads = -50 * offsets
let spread1 = vector(4)
let spread8 = vector(4)
let spread15 = vector(4)
let index = 0
let offset = 0
let lead = 0

* TRIP POINTS BY BISECTION, ALL TAPS AT ONCE
run
meas tran ladder1 find v(tap1) at=0.5n
meas tran ladder8 find v(tap8) at=0.5n
meas tran ladder15 find v(tap15) at=0.5n
let low1 = ladder1 - 0.03
let high1 = ladder1 + 0.03
let low8 = ladder8 - 0.03
let high8 = ladder8 + 0.03
let low15 = ladder15 - 0.03
let high15 = ladder15 + 0.03
while step < 11
  let level1 = (low1 + high1) / 2
  let level8 = (low8 + high8) / 2
  let level15 = (low15 + high15) / 2
  reset
  alter vlevel1 dc = level1
  alter vlevel8 dc = level8
  alter vlevel15 dc = level15
  run
  meas tran supply find v(vdd) at=0.5n
  meas tran decided1 find v(dout1) at=15.9n
  meas tran decided8 find v(dout8) at=15.9n
  meas tran decided15 find v(dout15) at=15.9n
  if decided1 > supply / 2
    let high1 = level1
  else
    let low1 = level1
  end
  if decided8 > supply / 2
    let high8 = level8
  else
    let low8 = level8
  end
  if decided15 > supply / 2
    let high15 = level15
  else
    let low15 = level15
  end
  let step = step + 1
end

* EDGES AT PLUS AND MINUS 1 MV AND 3 MV
* Each level follows a leading cycle 50 mV on the other side of the trip point. The sense edges are
* read 0.5 V below vdd, inside the threshold blocks' switching depth, since the clamps stop the sense
* nodes above half the supply at fast_hot.
while index < 4
  let offset = offsets[$&index]
  let lead = leads[$&index]
  let level1 = (low1 + high1) / 2 + offset
  let level8 = (low8 + high8) / 2 + offset
  let level15 = (low15 + high15) / 2 + offset
  reset
  alter vlevel1 dc = level1
  alter vlevel8 dc = level8
  alter vlevel15 dc = level15
  alter elead1 gain = lead
  alter elead8 gain = lead
  alter elead15 gain = lead
  run
  meas tran supply find v(vdd) at=0.5n
  let half = supply / 2
  let edge = supply - 0.5
  meas tran sin1 when v(xslice1.xcomp.sin)=$&edge fall=1 td=10n
  meas tran sref1 when v(xslice1.xcomp.sref)=$&edge fall=1 td=10n
  meas tran sin8 when v(xslice8.xcomp.sin)=$&edge fall=1 td=10n
  meas tran sref8 when v(xslice8.xcomp.sref)=$&edge fall=1 td=10n
  meas tran sin15 when v(xslice15.xcomp.sin)=$&edge fall=1 td=10n
  meas tran sref15 when v(xslice15.xcomp.sref)=$&edge fall=1 td=10n
  let spread1[$&index] = (sref1 - sin1) * 1e12
  let spread8[$&index] = (sref8 - sin8) * 1e12
  let spread15[$&index] = (sref15 - sin15) * 1e12
  if index = 0
    meas tran rise1 trig v(clkc) val=$&half rise=1 td=10n targ v(dout1) val=$&half rise=1 td=10n
    meas tran rise8 trig v(clkc) val=$&half rise=1 td=10n targ v(dout8) val=$&half rise=1 td=10n
    meas tran rise15 trig v(clkc) val=$&half rise=1 td=10n targ v(dout15) val=$&half rise=1 td=10n
    meas tran stoprise trig v(clkc) val=$&half rise=1 td=10n targ v(stop) val=$&half rise=1 td=10n
    let results[0] = rise1 * 1e9
    let results[1] = rise8 * 1e9
    let results[2] = rise15 * 1e9
    let results[6] = stoprise * 1e9
  end
  if index = 1
    meas tran fall1 trig v(clkc) val=$&half rise=1 td=10n targ v(dout1) val=$&half fall=1 td=10n
    meas tran fall8 trig v(clkc) val=$&half rise=1 td=10n targ v(dout8) val=$&half fall=1 td=10n
    meas tran fall15 trig v(clkc) val=$&half rise=1 td=10n targ v(dout15) val=$&half fall=1 td=10n
    let results[3] = fall1 * 1e9
    let results[4] = fall8 * 1e9
    let results[5] = fall15 * 1e9
  end
  if index < 2
    * drain-source voltage of the tap 15 pair from 0.3 ns after clkc until both sense edges are out
    meas tran clkcrise when v(clkc)=$&half rise=1 td=10n
    let from = clkcrise + 0.3e-9
    let until = sin15
    if sref15 > until
      let until = sref15
    end
    let inside = (time ge from) * (time le until)
    let vdsin = v(xslice15.xcomp.pin) - v(xslice15.xcomp.tail)
    let vdsref = v(xslice15.xcomp.pref) - v(xslice15.xcomp.tail)
    let vdsnow = min(vecmin(vdsin * inside + 9 * (1 - inside)), vecmin(vdsref * inside + 9 * (1 - inside)))
    if vdsnow < results[7]
      let results[7] = vdsnow
    end
  end
  let index = index + 1
end

* DECISION TIME
let t1_rise = results[0]
let t8_rise = results[1]
let t15_rise = results[2]
let t1_fall = results[3]
let t8_fall = results[4]
let t15_fall = results[5]
let stop_delay = results[6]
let vds15 = results[7]
let worst = max(max(max(t1_rise, t8_rise), max(t15_rise, t1_fall)), max(t8_fall, t15_fall))
echo "t_tap1_rise_ns = $&t1_rise"
echo "t_tap8_rise_ns = $&t8_rise"
echo "t_tap15_rise_ns = $&t15_rise"
echo "t_tap1_fall_ns = $&t1_fall"
echo "t_tap8_fall_ns = $&t8_fall"
echo "t_tap15_fall_ns = $&t15_fall"
echo "t_decide_ns = $&worst"
let stop_margin = stop_delay - worst
echo "stop_delay_ns = $&stop_delay"
echo "stop_after_decision_ns = $&stop_margin"
let vds15_mv = vds15 * 1000
echo "tap15_pair_vds_min_mv = $&vds15_mv"

* TIME GAIN
* from the edges at plus and minus 1 mV, with the 3 mV pair beside it as a check on linearity
let gain1 = (spread1[0] - spread1[1]) / 2
let gain8 = (spread8[0] - spread8[1]) / 2
let gain15 = (spread15[0] - spread15[1]) / 2
let wide1 = (spread1[2] - spread1[3]) / 6
let wide8 = (spread8[2] - spread8[3]) / 6
let wide15 = (spread15[2] - spread15[3]) / 6
let gainmin = min(min(gain1, gain8), gain15)
let gainmax = max(max(gain1, gain8), gain15)
let gainmean = (gain1 + gain8 + gain15) / 3
let gainspread = max(gainmax - gainmean, gainmean - gainmin) / gainmean
echo "time_gain_tap1_ps_per_mv = $&gain1"
echo "time_gain_tap8_ps_per_mv = $&gain8"
echo "time_gain_tap15_ps_per_mv = $&gain15"
echo "time_gain_3mv_tap1_ps_per_mv = $&wide1"
echo "time_gain_3mv_tap8_ps_per_mv = $&wide8"
echo "time_gain_3mv_tap15_ps_per_mv = $&wide15"
echo "time_gain_min_ps_per_mv = $&gainmin"
echo "time_gain_spread = $&gainspread"
.endc
.end
