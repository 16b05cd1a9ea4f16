outskew threshold inverter switching point at every pin code

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* LIMIT BIAS
* vbias from the tail bias on the bottom four LSBs, pbias from the comparator's reference and diode
vbiaslo biaslo 0 0.772
vbiashi biashi 0 0.836
xbias biaslo biashi vbias vdd vss outskew_bias
xpref pbias vbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ONE INVERTER A CODE
* Input tied to output, so each settles at its own switching point. Pin code k enables the legs of
* 15 minus k.
x0 m0 m0 low low low low pbias vdd vss outskew_trim_inverter
x1 m1 m1 high low low low pbias vdd vss outskew_trim_inverter
x2 m2 m2 low high low low pbias vdd vss outskew_trim_inverter
x3 m3 m3 high high low low pbias vdd vss outskew_trim_inverter
x4 m4 m4 low low high low pbias vdd vss outskew_trim_inverter
x5 m5 m5 high low high low pbias vdd vss outskew_trim_inverter
x6 m6 m6 low high high low pbias vdd vss outskew_trim_inverter
x7 m7 m7 high high high low pbias vdd vss outskew_trim_inverter
x8 m8 m8 low low low high pbias vdd vss outskew_trim_inverter
x9 m9 m9 high low low high pbias vdd vss outskew_trim_inverter
x10 m10 m10 low high low high pbias vdd vss outskew_trim_inverter
x11 m11 m11 high high low high pbias vdd vss outskew_trim_inverter
x12 m12 m12 low low high high pbias vdd vss outskew_trim_inverter
x13 m13 m13 high low high high pbias vdd vss outskew_trim_inverter
x14 m14 m14 low high high high pbias vdd vss outskew_trim_inverter
x15 m15 m15 high high high high pbias vdd vss outskew_trim_inverter

.control
op
let point = vector(16)
let point[0] = v(m0)
let point[1] = v(m1)
let point[2] = v(m2)
let point[3] = v(m3)
let point[4] = v(m4)
let point[5] = v(m5)
let point[6] = v(m6)
let point[7] = v(m7)
let point[8] = v(m8)
let point[9] = v(m9)
let point[10] = v(m10)
let point[11] = v(m11)
let point[12] = v(m12)
let point[13] = v(m13)
let point[14] = v(m14)
let point[15] = v(m15)

* STEPS
* The switching point falls as the pin code rises and legs drop out.
let step = vector(15)
let index = 0
let next = 0
while index < 15
  let next = index + 1
  let step[$&index] = 1000 * (point[$&index] - point[$&next])
  let index = index + 1
end

let index = 0
while index < 16
  let value = point[$&index]
  echo "switching_point_$&index = $&value"
  let index = index + 1
end
let step_min = vecmin(step)
let step_max = vecmax(step)
let centre = point[8]
echo "switching_point_v = $&centre"
echo "inverter_step_min_mv = $&step_min"
echo "inverter_step_max_mv = $&step_max"
.endc
.end
