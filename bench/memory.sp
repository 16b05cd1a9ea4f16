outskew comparator memory: trip point after a conversion at each end of the window, taps 1 and 15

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
vlevel1 level1 0 dc 1.028
rin1 level1 vin1 1k
xslice1 vin1 tap1 taphi1 clkc stop vbias vcas vreset trim trim trim trim dout1 vdd vss outskew_slice
xload1 clk dout1 vss vss vddc vddc q1 sky130_fd_sc_hd__dfxtp_1

* TAP 15
vrefn15 refn15 0 0.772
rlow15 refn15 tap15 482
vrefp15 refp15 0 1.028
rhigh15 refp15 taphi15 2
vlevel15 level15 0 dc 1.028
rin15 level15 vin15 1k
xslice15 vin15 tap15 taphi15 clkc stop vbias vcas vreset trim trim trim trim dout15 vdd vss outskew_slice
xload15 clk dout15 vss vss vddc vddc q15 sky130_fd_sc_hd__dfxtp_1

* SEQUENCE
* Periods of 10 ns repeat in fours: a conversion at the top of the window, a probe, a conversion at
* the bottom and a probe. Each probe is one bisection step of its own trip point, and the inputs are
* moved in the track phase of a paused run, so the comparators never restart from an operating point.
.tran 20p 450n
.options klu rshunt=1e12
.save v(vdd) v(dout1) v(dout15)

.control
let steps = 11
let periods = 4 * steps
let lowtop1 = 0.788 - 0.016
let hightop1 = 0.788 + 0.016
let lowbottom1 = 0.788 - 0.016
let highbottom1 = 0.788 + 0.016
let lowtop15 = 1.012 - 0.016
let hightop15 = 1.012 + 0.016
let lowbottom15 = 1.012 - 0.016
let highbottom15 = 1.012 + 0.016
let period = 0
let role = 0
let next = 0
let pause = 0
let level1 = 0
let level15 = 0
let decided1 = 0
let decided15 = 0
let supply = 0
let memory1 = 0
let memory15 = 0
let memory = 0
let triptop1 = 0
let tripbottom1 = 0
let triptop15 = 0
let tripbottom15 = 0

let pause = 7e-9
stop when time = $&pause
run
while period < periods
  let supply = v(vdd)[length(v(vdd)) - 1]
  let decided1 = v(dout1)[length(v(dout1)) - 1]
  let decided15 = v(dout15)[length(v(dout15)) - 1]
  let role = period - 4 * floor(period / 4)

  * read the probe that period made
  if role = 1
    if decided1 > supply / 2
      let hightop1 = level1
    else
      let lowtop1 = level1
    end
    if decided15 > supply / 2
      let hightop15 = level15
    else
      let lowtop15 = level15
    end
  end
  if role = 3
    if decided1 > supply / 2
      let highbottom1 = level1
    else
      let lowbottom1 = level1
    end
    if decided15 > supply / 2
      let highbottom15 = level15
    else
      let lowbottom15 = level15
    end
  end

  * inputs for the next period
  let next = role + 1 - 4 * floor((role + 1) / 4)
  if next = 0
    let level1 = 1.028
    let level15 = 1.028
  end
  if next = 1
    let level1 = (lowtop1 + hightop1) / 2
    let level15 = (lowtop15 + hightop15) / 2
  end
  if next = 2
    let level1 = 0.772
    let level15 = 0.772
  end
  if next = 3
    let level1 = (lowbottom1 + highbottom1) / 2
    let level15 = (lowbottom15 + highbottom15) / 2
  end
  alter vlevel1 dc = level1
  alter vlevel15 dc = level15

  let period = period + 1
  let pause = pause + 10e-9
  delete all
  if period < periods
    stop when time = $&pause
  end
  resume
end

let triptop1 = (lowtop1 + hightop1) / 2
let tripbottom1 = (lowbottom1 + highbottom1) / 2
let triptop15 = (lowtop15 + hightop15) / 2
let tripbottom15 = (lowbottom15 + highbottom15) / 2
let memory1 = 1000 * (triptop1 - tripbottom1)
let memory15 = 1000 * (triptop15 - tripbottom15)
let memory = max(abs(memory1), abs(memory15))
let offset1 = 1000 * (tripbottom1 - 0.788)
let offset15 = 1000 * (tripbottom15 - 1.012)
echo "trip_offset_tap1_mv = $&offset1"
echo "trip_offset_tap15_mv = $&offset15"
echo "memory_tap1_mv = $&memory1"
echo "memory_tap15_mv = $&memory15"
echo "memory_mv = $&memory"
.endc
.end
