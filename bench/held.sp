Outskew held node during evaluation: drift of vhold while comparators near their taps decide
.include $ROOT/netlist/outskew_adc.spice
.options klu rshunt=1e12

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vrefp refp_src 0 1.028
vrefn refn_src 0 0.772
rrefp refp_src refp 2
rrefn refn_src refn 2

* TRIM AT CENTRE CODE
vtrim trim 0 0

* CLOCK
* falls (sampling instant) at 2 ns + k*10 ns, rises at 7 ns + k*10 ns
vclk clksrc 0 pulse({vdd} 0 1.95n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* INPUT
* Alternately above and below a tap, applied as each track phase begins, near tap 8 in the first pass
* and near tap 1 in the second, so the other comparators are overdriven by up to the whole window.
* The sampler keeps about a quarter of the previous sample, so each pass first runs the pattern
* at least twice, setting the centre and the swing that put the held values 4 mV either side of the
* comparator's trip point. The trip point starts at the tap. Where the comparator gives one decision to
* both held values, its offset at code 0 is larger than 4 mV (tap 1 at slow_cold), so the pattern moves
* 4 mV towards the trip point and runs again, at most six times, so that each decision flips and its
* time can be read at the port.
vcentre centre 0 dc 0.9
vunit unit 0 pulse(1 -1 7.1n 100p 100p 9.9n 20n)
estep vsrc centre unit 0 0.004
rvin vsrc vin 1k

* CONVERTER
xadc vin refp refn clk
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vdd 0 outskew_adc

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

* RUN
* In each pass the conversions sampled at 42 ns (above the tap) and 52 ns (below) are judged from
* 0.5 ns after clkc rises until 0.5 ns after the comparator on that tap has decided. Its output is read
* at the slice's port, so the bench serves the schematic and the extracted slice alike.
.tran 20p 60n 0 0.1n
.save v(vdd) v(xadc.vhold) v(xadc.clkc) v(xadc.stop) v(d8) v(d1) v(xadc.tap8) v(xadc.tap1)

.control
let drift = vector(4)
let kick = vector(4)
let window = vector(4)
let late = vector(4)
let stopgap = vector(4)
let shifted = vector(2)
let distance = vector(4)
let index = 0
let pass = 0
let start = 0
let half = 0
let settle = 0
let before = 0
let finish = 0
let latetime = 0
let decided = 0
let centre = 0
let swing = 0
let tapnow = 0
let gain = 0
let trial = 0
compose sampling values 42 52
compose nominal values 0.9 0.788
while pass < 2

  * calibration runs from the nominal centre and 4 mV of swing
  let centre = nominal[$&pass]
  let swing = 0.004
  let shift = 0
  let flipped = 0
  let trial = 0
  let going = 1
  while going
    reset
    alter vcentre dc = centre
    alter estep gain = swing
    run
    meas tran supply find v(vdd) at=1n
    let half = supply / 2
    if pass = 0
      meas tran tapnow find v(xadc.tap8) at=41n
    else
      meas tran tapnow find v(xadc.tap1) at=41n
    end
    meas tran clkcfirst when v(xadc.clkc)=$&half rise=1 td=42n
    meas tran clkcsecond when v(xadc.clkc)=$&half rise=1 td=52n
    let before = clkcfirst - 0.1e-9
    meas tran heldabove find v(xadc.vhold) at=$&before
    let before = clkcsecond - 0.1e-9
    meas tran heldbelow find v(xadc.vhold) at=$&before

    * decisions just before clk rises again
    let readfirst = clkcfirst + 4.2e-9
    let readsecond = clkcsecond + 4.2e-9
    if pass = 0
      meas tran outfirst find v(d8) at=$&readfirst
      meas tran outsecond find v(d8) at=$&readsecond
    else
      meas tran outfirst find v(d1) at=$&readfirst
      meas tran outsecond find v(d1) at=$&readsecond
    end
    let highfirst = outfirst gt half
    let highsecond = outsecond gt half
    let flipped = highfirst ne highsecond

    * from the second run on, a comparator that gave one decision to both moves the pattern
    if trial ge 1
      if flipped = 0
        if highfirst
          let shift = shift - 0.004
        else
          let shift = shift + 0.004
        end
      end
    end
    let gain = (heldabove - heldbelow) / (2 * swing)
    let swing = 0.004 / gain
    let centre = centre + tapnow + shift - (heldabove + heldbelow) / 2
    let trial = trial + 1
    let going = (trial lt 2) + (flipped eq 0) * (trial lt 6)
  end
  let shifted[$&pass] = 1000 * shift

  * judged run
  reset
  alter vcentre dc = centre
  alter estep gain = swing
  run
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  let index = 0
  while index < 2
    let start = sampling[$&index] * 1e-9
    meas tran tclkc when v(xadc.clkc)=$&half rise=1 td=$&start
    let settle = tclkc + 0.5e-9
    let before = tclkc - 0.1e-9
    if pass = 0
      meas tran decided8 when v(d8)=$&half cross=1 td=$&start
      let decided = decided8
    else
      meas tran decided1 when v(d1)=$&half cross=1 td=$&start
      let decided = decided1
    end
    meas tran stoprise when v(xadc.stop)=$&half rise=1 td=$&start
    let finish = decided + 0.5e-9
    meas tran heldsample find v(xadc.vhold) at=$&before
    meas tran heldsettled find v(xadc.vhold) at=$&settle
    meas tran heldend find v(xadc.vhold) at=$&finish
    let inside = (time ge settle) * (time le finish)
    let heldhigh = max(vecmax(v(xadc.vhold) * inside + heldsettled * (1 - inside)), heldend)
    let heldlow = min(vecmin(v(xadc.vhold) * inside + heldsettled * (1 - inside)), heldend)
    let latetime = settle + 1.5e-9
    meas tran heldlate find v(xadc.vhold) at=$&latetime
    let slot = 2 * pass + index
    let stopgap[$&slot] = (stoprise - finish) * 1e9
    let drift[$&slot] = 1000 * max(heldhigh - heldsettled, heldsettled - heldlow)
    let kick[$&slot] = 1000 * (heldsettled - heldsample)
    let window[$&slot] = (finish - tclkc) * 1e9
    let late[$&slot] = 1000 * (heldlate - heldsettled)
    let distance[$&slot] = 1000 * abs(heldsample - tapnow)
    let index = index + 1
  end
  let pass = pass + 1
end

* WORST OF FOUR CONVERSIONS
let worstdrift = vecmax(drift)
let worstkick = vecmax(abs(kick))
let worstlate = vecmax(abs(late))
let longest = vecmax(window)
let stopfirst = vecmin(stopgap)
let nearest = vecmin(distance)
let farthest = vecmax(distance)
let farshift = vecmax(abs(shifted))
echo "held_trip_shift_max_mv = $&farshift"
echo "held_tap_distance_min_mv = $&nearest"
echo "held_tap_distance_max_mv = $&farthest"
echo "held_kick_mv = $&worstkick"
echo "held_window_ns = $&longest"
echo "held_stop_after_window_ns = $&stopfirst"
echo "held_drift_mv = $&worstdrift"
echo "held_drift_2ns_mv = $&worstlate"
.endc
.end
