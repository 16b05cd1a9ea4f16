outskew threshold inverter switching point at every pin code

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* ONE INVERTER A CODE
* Input tied to output, so each settles at its own switching point. Pin code k enables the pull-down
* legs of k and the pull-up legs of 15 minus k.
x0 m0 m0 low low low low vdd vss outskew_trim_inverter
x1 m1 m1 high low low low vdd vss outskew_trim_inverter
x2 m2 m2 low high low low vdd vss outskew_trim_inverter
x3 m3 m3 high high low low vdd vss outskew_trim_inverter
x4 m4 m4 low low high low vdd vss outskew_trim_inverter
x5 m5 m5 high low high low vdd vss outskew_trim_inverter
x6 m6 m6 low high high low vdd vss outskew_trim_inverter
x7 m7 m7 high high high low vdd vss outskew_trim_inverter
x8 m8 m8 low low low high vdd vss outskew_trim_inverter
x9 m9 m9 high low low high vdd vss outskew_trim_inverter
x10 m10 m10 low high low high vdd vss outskew_trim_inverter
x11 m11 m11 high high low high vdd vss outskew_trim_inverter
x12 m12 m12 low low high high vdd vss outskew_trim_inverter
x13 m13 m13 high low high high vdd vss outskew_trim_inverter
x14 m14 m14 low high high high vdd vss outskew_trim_inverter
x15 m15 m15 high high high high vdd vss outskew_trim_inverter

.control
op
let supply = v(vdd)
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

* STEP OVER HEADROOM
* delta is the fall of the switching point from code k to k + 1, and the headroom is vdd less the
* mean of the two switching points.
let ratio = vector(15)
let index = 0
let next = 0
while index < 15
  let next = index + 1
  let ratio[$&index] = (point[$&index] - point[$&next]) / (supply - (point[$&index] + point[$&next]) / 2)
  let index = index + 1
end

* COMPARATOR STEPS
* The vin side runs at pin code k and the vref side at 15 minus k, so a comparator step is the sum of
* step k on one side and step 14 minus k on the other.
let paired = vector(15)
let other = 0
let index = 0
while index < 15
  let other = 14 - index
  let paired[$&index] = ratio[$&index] + ratio[$&other]
  let index = index + 1
end

let index = 0
while index < 16
  let value = point[$&index]
  echo "switching_point_$&index = $&value"
  let index = index + 1
end
let index = 0
while index < 15
  let value = ratio[$&index]
  echo "step_ratio_$&index = $&value"
  let index = index + 1
end
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let ratio_mean = mean(ratio)
let uniformity = ratio_max / ratio_min
let paired_uniformity = vecmax(paired) / vecmin(paired)
let centre = point[8]
echo "switching_point_v = $&centre"
echo "step_ratio_min = $&ratio_min"
echo "step_ratio_max = $&ratio_max"
echo "step_ratio_mean = $&ratio_mean"
echo "step_uniformity = $&uniformity"
echo "paired_step_uniformity = $&paired_uniformity"
.endc
.end
