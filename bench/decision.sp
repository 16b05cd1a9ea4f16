outskew comparator decision time at 1 mV and time gain on taps 1, 8 and 15

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 4.6n 10n)

* LEADING CYCLE SHAPE
* High for the first decision only, scaled per slice by its lead gain.
vshape shape 0 pwl(0 1 9.5n 1 9.6n 0)

* TRIM CODE 0
vtrim trim 0 0

* TAIL BIAS
* across refn and tap 4 of the tap 1 ladder, as in the converter
xbias refn1 tapfour1 vbias vdd vss outskew_bias

* TAP 1
* Ladder below and above the slice as Thevenin sources, so its own segment carries the ladder current.
vrefn1 refn1 0 0.772
rlow1 refn1 tap1 34
vrefp1 refp1 0 1.028
rhigh1 refp1 tapfour1 386
rfour1 tapfour1 taphi1 64
rclk1 clksrc clkin1 50
xclkbuf1 clkin1 vss vss vddc vddc clkc1 sky130_fd_sc_hd__buf_2
vlevel1 level1 0 dc 0.788
elead1 lead1 level1 shape 0 0
rin1 lead1 vin1 1k
xslice1 vin1 tap1 taphi1 clkc1 vbias trim trim trim trim dout1 vdd vss outskew_slice
xload1 clkc1 dout1 vss vss vddc vddc q1 sky130_fd_sc_hd__dfxtp_1

* TAP 8
* Ladder below and above the slice as Thevenin sources, so its own segment carries the ladder current.
vrefn8 refn8 0 0.772
rlow8 refn8 tap8 258
vrefp8 refp8 0 1.028
rhigh8 refp8 taphi8 226
rclk8 clksrc clkin8 50
xclkbuf8 clkin8 vss vss vddc vddc clkc8 sky130_fd_sc_hd__buf_2
vlevel8 level8 0 dc 0.9
elead8 lead8 level8 shape 0 0
rin8 lead8 vin8 1k
xslice8 vin8 tap8 taphi8 clkc8 vbias trim trim trim trim dout8 vdd vss outskew_slice
xload8 clkc8 dout8 vss vss vddc vddc q8 sky130_fd_sc_hd__dfxtp_1

* TAP 15
* Ladder below and above the slice as Thevenin sources, so its own segment carries the ladder current.
vrefn15 refn15 0 0.772
rlow15 refn15 tap15 482
vrefp15 refp15 0 1.028
rhigh15 refp15 taphi15 2
rclk15 clksrc clkin15 50
xclkbuf15 clkin15 vss vss vddc vddc clkc15 sky130_fd_sc_hd__buf_2
vlevel15 level15 0 dc 1.012
elead15 lead15 level15 shape 0 0
rin15 lead15 vin15 1k
xslice15 vin15 tap15 taphi15 clkc15 vbias trim trim trim trim dout15 vdd vss outskew_slice
xload15 clkc15 dout15 vss vss vddc vddc q15 sky130_fd_sc_hd__dfxtp_1

.tran 20p 16n
.options gminsteps=0 klu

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
let level1 = 0
let level8 = 0
let level15 = 0
let t1_rise = 0
let t8_rise = 0
let t15_rise = 0
let t1_fall = 0
let t8_fall = 0
let t15_fall = 0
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
let gain1 = 0
let gain8 = 0
let gain15 = 0
let wide1 = 0
let wide8 = 0
let wide15 = 0
let gainmin = 0

* TRIP POINTS BY BISECTION, ALL TAPS AT ONCE
run
meas tran tap1 find v(tap1) at=0.5n
meas tran tap8 find v(tap8) at=0.5n
meas tran tap15 find v(tap15) at=0.5n
let low1 = tap1 - 0.06
let high1 = tap1 + 0.06
let low8 = tap8 - 0.06
let high8 = tap8 + 0.06
let low15 = tap15 - 0.06
let high15 = tap15 + 0.06
while step < 12
  let level1 = (low1 + high1) / 2
  let level8 = (low8 + high8) / 2
  let level15 = (low15 + high15) / 2
  reset
  alter vlevel1 dc = level1
  alter vlevel8 dc = level8
  alter vlevel15 dc = level15
  run
  meas tran supply find v(vdd) at=0.5n
  meas tran decided1 find v(dout1) at=15.5n
  meas tran decided8 find v(dout8) at=15.5n
  meas tran decided15 find v(dout15) at=15.5n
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
* Each level follows a leading cycle 50 mV on the other side of the trip point. The time gain is
* read at the sense nodes crossing half the supply, whose order the threshold inverters pass on.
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
  meas tran sin1 when v(xslice1.xcomp.sin)=$&half fall=1 td=10n
  meas tran sref1 when v(xslice1.xcomp.sref)=$&half fall=1 td=10n
  meas tran sin8 when v(xslice8.xcomp.sin)=$&half fall=1 td=10n
  meas tran sref8 when v(xslice8.xcomp.sref)=$&half fall=1 td=10n
  meas tran sin15 when v(xslice15.xcomp.sin)=$&half fall=1 td=10n
  meas tran sref15 when v(xslice15.xcomp.sref)=$&half fall=1 td=10n
  let spread1[$&index] = (sref1 - sin1) * 1e12
  let spread8[$&index] = (sref8 - sin8) * 1e12
  let spread15[$&index] = (sref15 - sin15) * 1e12
  if index = 0
    meas tran rise1 trig v(clkc1) val=$&half rise=1 td=10n targ v(dout1) val=$&half rise=1 td=10n
    meas tran rise8 trig v(clkc8) val=$&half rise=1 td=10n targ v(dout8) val=$&half rise=1 td=10n
    meas tran rise15 trig v(clkc15) val=$&half rise=1 td=10n targ v(dout15) val=$&half rise=1 td=10n
    let t1_rise = rise1 * 1e9
    let t8_rise = rise8 * 1e9
    let t15_rise = rise15 * 1e9
  end
  if index = 1
    meas tran fall1 trig v(clkc1) val=$&half rise=1 td=10n targ v(dout1) val=$&half fall=1 td=10n
    meas tran fall8 trig v(clkc8) val=$&half rise=1 td=10n targ v(dout8) val=$&half fall=1 td=10n
    meas tran fall15 trig v(clkc15) val=$&half rise=1 td=10n targ v(dout15) val=$&half fall=1 td=10n
    let t1_fall = fall1 * 1e9
    let t8_fall = fall8 * 1e9
    let t15_fall = fall15 * 1e9
  end
  let index = index + 1
end

* DECISION TIME
let worst = t1_rise
if t8_rise > worst
  let worst = t8_rise
end
if t15_rise > worst
  let worst = t15_rise
end
if t1_fall > worst
  let worst = t1_fall
end
if t8_fall > worst
  let worst = t8_fall
end
if t15_fall > worst
  let worst = t15_fall
end
echo "t_tap1_rise_ns = $&t1_rise"
echo "t_tap8_rise_ns = $&t8_rise"
echo "t_tap15_rise_ns = $&t15_rise"
echo "t_tap1_fall_ns = $&t1_fall"
echo "t_tap8_fall_ns = $&t8_fall"
echo "t_tap15_fall_ns = $&t15_fall"
echo "t_decide_ns = $&worst"

* TIME GAIN
* from the edges at plus and minus 1 mV, with the 3 mV pair beside it as a check on linearity
let gain1 = (spread1[0] - spread1[1]) / 2
let gain8 = (spread8[0] - spread8[1]) / 2
let gain15 = (spread15[0] - spread15[1]) / 2
let wide1 = (spread1[2] - spread1[3]) / 6
let wide8 = (spread8[2] - spread8[3]) / 6
let wide15 = (spread15[2] - spread15[3]) / 6
let gainmin = gain1
if gain8 < gainmin
  let gainmin = gain8
end
if gain15 < gainmin
  let gainmin = gain15
end
echo "time_gain_tap1_ps_per_mv = $&gain1"
echo "time_gain_tap8_ps_per_mv = $&gain8"
echo "time_gain_tap15_ps_per_mv = $&gain15"
echo "time_gain_3mv_tap1_ps_per_mv = $&wide1"
echo "time_gain_3mv_tap8_ps_per_mv = $&wide8"
echo "time_gain_3mv_tap15_ps_per_mv = $&wide15"
echo "time_gain_min_ps_per_mv = $&gainmin"
.endc
.end
