# Outskew datasheet

Outskew is a 4-bit windowed flash ADC on SKY130 for the digital voltage loop of a buck controller. It samples the feedback node at 100 MS/s and converts it against a 0.9 V target over a window of plus or minus 128 mV, so one LSB is 16 mV. It runs from a 1.62 to 1.98 V supply and from -40 to 125 C.

The converter contains a transmission-gate sampler, a res_high_po ladder from refn (0.772 V) to refp (1.028 V) with fifteen taps 16 mV apart, and fifteen time-domain comparators, one on each tap. Each comparator discharges two precharged nodes through a tailed input pair, so the input difference becomes a difference in discharge time. Two threshold inverters pick up the falling edges, and an SR latch working as an arbiter passes the first one. A hold latch keeps the decision through precharge. A shared bias holds the input pair's I/gm across corners. The fifteen outputs go to a synthesised encoder that removes single bubbles and gives a registered 4-bit code.

![Drawn slice](slice-layout.png)

The drawn slice above holds one comparator, the decoupling of its tap and the ladder segment up to the next tap. Fifteen slices abut into the ladder.

## Pins

The analog top level is the SPICE subcircuit outskew_adc. Its ports are listed in SPICE order.

| Pin | Direction | Description |
|---|---|---|
| vin | input | Feedback node, converted over 0.772 to 1.028 V. The benches drive it through 1 kOhm. |
| refp, refn | input | Ladder ends, 1.028 V and 0.772 V from a buffered reference. The 512 Ohm ladder draws about 0.5 mA from the reference, which is not counted in the power figures. |
| clk | input | Conversion clock, 100 MHz. The falling edge is the sampling instant, and clk high is the track phase. |
| trimK_0 to trimK_3 | input | Static trim code of comparator K (K = 1 to 15), bit 3 is the sign. |
| d1 to d15 | output | Comparator decisions. dk is high when the sample is above tap k, and it is held until the next decision. |
| vdd, vss | supply | 1.62 to 1.98 V, and ground. |

The encoder is the SystemVerilog module outskew_encoder. It is synthesised and routed with the kit's standard cells and shares vdd.

| Pin | Direction | Description |
|---|---|---|
| clk | input | Same clock as the converter. Registers on the rising edge. |
| rst_n | input | Asynchronous reset, active low, clears code[3:0] and ready. |
| therm[14:0] | input | therm[k-1] is dk. |
| code[3:0] | output | Number of ones in the captured outputs after bubble correction. |
| ready | output | High from the 102nd rising edge of clk after rst_n is released until the next reset. |

After power-up the comparators decide against a bias that is still settling, so their codes are not valid at first. ready waits 102 clock cycles from the release of rst_n, which covers the bias start-up limit of 1000 ns (100 cycles at 100 MHz) and the two registers of the encoder. With rst_n released at the end of the supply ramp, every code is valid while ready is high.

Tap k sits at 0.772 V + k x 16 mV, so tap 8 is the 0.9 V target. An input below tap 1 gives code 0 and an input above tap 15 gives code 15, down to 0 V and up to vdd.

## Trim code

Each comparator has its own 4-bit offset trim, in two's complement from -8 to +7. Code 0 is the centre code. A positive code raises the trip point.

| Code | trimK_3 | trimK_2 | trimK_1 | trimK_0 |
|---|---|---|---|---|
| -8 | 1 | 0 | 0 | 0 |
| -1 | 1 | 1 | 1 | 1 |
| 0 | 0 | 0 | 0 | 0 |
| +1 | 0 | 0 | 0 | 1 |
| +7 | 0 | 1 | 1 | 1 |

The code that cancels a measured offset is the nearest integer to minus the offset over the step, clamped to -8 and +7. The codes are static. A conversion during a change of code may be wrong.

## Timing

The clock falls at the sampling instant. The comparators evaluate while clk is low and precharge while it is high, when the sampler tracks the next input.

| Event | Time from clk falling |
|---|---|
| Sampling instant, sampler opens | clock generator delay (table below) |
| clkc rises, comparators start to discharge | after the non-overlap, below |
| Decision at 1 mV from the trip point | at most 4 ns after clkc rises, at every corner |
| clk rises, the encoder registers d1 to d15, comparators precharge | 5 ns (half a period) |
| clk rises again, the encoder registers the code | 15 ns |
| code[3:0] valid | 15 ns plus the encoder's clock-to-code delay |

The decision is registered on the first rising edge after its sampling instant, and the code comes out one clock later, so the latency is one and a half periods plus the encoder's clock-to-code delay.

<!-- timing: written by doc/datasheet_tables.py -->

From the clockgen bench in build/clockgen_tt and the decision bench in build/decision_tt (schematic).

| Event | tt (ns) | slow_cold (ns) | fast_hot (ns) |
|---|---|---|---|
| phi falls, sampler opens | 0.136 | not run | not run |
| clkc rises after phi falls, evaluation starts | 0.259 | not run | not run |
| decision at 1 mV, after clkc rises, worst tap and sign | 1.953 | not run | not run |
| clkc falls after clk rises, precharge | 0.264 | not run | not run |

<!-- end of timing -->

<!-- latency: written by doc/datasheet_tables.py -->

The longest delay from a clk rise to a change of code[3:0] was 0.532 ns over 26 bit changes, in the routed encoder's cells at tt (`make power-blocks`, build/power_blocks/spec/power_blocks/tt). With it, code[3:0] is valid 15.53 ns after the sampling instant at 100 MS/s.

<!-- end of latency -->

## Results

Every row of the specification and of the project's own design review is listed with its limit, its worst figure and the corner where that occurred. The last column says whether the figure comes from the schematic, the extracted slice or the model.

Rows not yet met read "fail, pending", and their reasons stand on the project's pending list (signoff/pending).

<!-- results: written by doc/datasheet_tables.py -->

From the whole run in build/signoff/outskew, whose verdict was SIGNOFF OPEN. Figures come from: logic (Icarus, OpenROAD), schematic. A failed row on the pending list reads "fail, pending".

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| conversion_tt | at most 0 | 0 | tt | pass | schematic |
| missing_codes | at most 0 | 0 | tt | pass | schematic |
| monotonic | at most 0 | 0 | tt | pass | schematic |
| decision_1mv | at most 4 | 1.70895 ns | slow_cold | pass | schematic |
| offset_sigma | at most 5 | 6.508675 mV | slow_cold vdd=1.62, sigma of 30 samples | fail, pending | schematic |
| trim_span_negative | at least 15 | 30.4687 mV | slow_cold | pass | schematic |
| trim_span_positive | at least 15 | 28.418 mV | slow_cold | pass | schematic |
| trim_step_min | at least 2 | 0 mV | slow_cold | fail, pending | schematic |
| trim_step_max | at most 2.5 | 46.1914 mV | tt | fail, pending | schematic |
| kickback_peak | at most 4 | 3.07239 mV | tt | pass | schematic |
| kickback_settled | at most 0.5 | 0.35586 mV | slow_cold | pass | schematic |
| power | at most 1.2 | 1.10294 mW | tt | pass | schematic |
| linearity_yield | at least 0.9 | 0.1 | slow_cold, mean of 30 samples | fail, pending | model (schematic characterisation) |
| model_agreement | at most 0.25 | 2.2539 LSB | slow_cold | fail, pending | model (schematic characterisation) |
| logic_bench | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_reset | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_routed | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_setup_slack | at least 0 | 0.1695 ns | tt | pass | logic (Icarus, OpenROAD) |
| logic_hold_slack | at least 0 | 0.3147 ns | tt | pass | logic (Icarus, OpenROAD) |
| transition_offset | at most 8 | 7 mV | slow_cold | pass | schematic |
| capture | at most 0 | 0 | tt | pass | schematic |
| clock_stop | at most 0 | 0 | tt | pass | schematic |
| encoder_in_loop | at most 0 | 0 | tt | pass | schematic |
| out_of_window | at most 0 | 0 | tt | pass | schematic |
| sampler_on_resistance | at most 500 | 457.022 Ohm | slow_cold | pass | schematic |
| decision_every_corner | at most 4 | 3.32076 ns | fast_hot | pass | schematic |
| bias_startup | at most 1000 | 600.871 ns | slow_cold | pass | schematic |
| bias_phase_margin | at least 45 | 75.289 deg | fast_hot | pass | schematic |
| bias_kick | at most 1 | 0.8404 mV | fast_hot | pass | schematic |
| held_drift | at most 2 | 4.4658 mV | fast_hot | fail, pending | schematic |
| arbiter_preference | at most 0.5 | 0.001 ps | fast_hot | pass | schematic |
| arbiter_memory | at most 0.5 | 0.017 ps | fast_hot | pass | schematic |

<!-- end of results -->

## Trim step and span by tap

The trim bench finds the trip point at all sixteen codes on taps 1, 8 and 15. The spans are measured from the centre code to the end codes, and the steps are between adjacent codes. The specification asks for at least 15 mV of span each way in steps of 2 to 2.5 mV. The bench bisects within 100 mV of the tap, so a trip point on that bound (and a span or end step taken from it) is a lower limit rather than a measurement.

<!-- trim: written by doc/datasheet_tables.py -->

From the trim bench's logs in build/signoff/outskew (schematic comparator, trim bench).

| Corner | Tap | Negative span (mV) | Positive span (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | 1 | 51.37 | 41.99 | 2.15 | 21.09 |
| tt | 8 | 90.23 | 72.95 | 2.73 | 44.82 |
| tt | 15 | 98.14 | 101.76 | 3.52 | 46.19 |
| slow_cold | 1 | 30.47 | 28.42 | 1.56 | 11.91 |
| slow_cold | 8 | 95.21 | 100.78 | 4.20 | 39.06 |
| slow_cold | 15 | 94.53 | 105.37 | 0.00 | 40.23 |
| fast_hot | 1 | 86.91 | 62.40 | 4.69 | 36.62 |
| fast_hot | 8 | 98.63 | 94.73 | 5.37 | 43.95 |
| fast_hot | 15 | 97.95 | 101.95 | 3.52 | 36.23 |

<!-- end of trim -->

![Trip point against trim code](trim-trip-points.png)

## Transfer curve

The ramp bench steps the input from 0.748 to 1.052 V in 4 mV (quarter-LSB) steps, one conversion a step, with every trim code at the centre code, and reads the codes from the encoder co-simulated in the same run.

![Ramp transfer curve](ramp-transfer.png)

DNL and INL after trim over the 30 mismatch instances come from the model's linearity bench at slow_cold and 1.62 V, with the trim codes found on the same instances at tt (model from schematic characterisation, the clean-clone `.ci/run` of 674d4c4). 22 of the 30 instances are within 0.5 LSB, against the 27 of 30 that the specification asks for. In three instances one comparator did not decide 1 mV within the cycle at slow_cold, and the model draws its bit at random, which gives the three largest figures.

![DNL and INL over the mismatch instances](linearity.png)

## Power by block

The power row counts everything drawn from vdd at tt, 1.8 V and 100 MS/s, with the ladder current from the reference excluded. The split below comes from a copy of the power bench with each block on its own supply source. Its sum should match the power bench's figure, which is a check that the copy follows the converter. The sampler's gates are driven by the clock generator, so its own figure is only the n-well current of its PMOS devices, and a negative figure is current returned to the supply.

<!-- power by block: written by doc/datasheet_tables.py -->

From `make power-blocks` in build/power_blocks/spec/power_blocks/tt (schematic converter with the routed encoder's cells, tt, 30 conversions).

| Block | Power (mW) |
|---|---|
| Sampler, the n-well of its PMOS devices | -0.0002 |
| Clock generator and clkc tree | 0.2111 |
| Tail bias | 0.1039 |
| Fifteen slices | 0.7129 |
| Encoder cells | 0.0752 |
| Sum | 1.1030 |

The power bench gave 1.1028 mW in build/power_tt/spec/power/tt.

<!-- end of power by block -->

## Input current

The fifteen comparators kick the held node in every evaluation, and the sampler returns that charge to vin when it tracks. The feedback node therefore sees a mean input current, which is measured over the ramp through the window as the current in the 1 kOhm source resistor. A positive figure flows into vin.

<!-- input current: written by doc/datasheet_tables.py -->

From the ramp's post logs in build/ramp_reltol (schematic converter, ramp bench), mean over the ramp from 0.748 to 1.052 V.

| Corner | Mean current from vin (uA) |
|---|---|
| tt | 0.235 |
| slow_cold | 0.250 |
| fast_hot | 0.215 |

<!-- end of input current -->

## Sampler memory

The sampler does not settle fully in its 5 ns track phase through the 1 kOhm source, so each held value keeps a fraction a of the one before:

    held[n] = (1 - a) settled[n] + a held[n-1]

For the voltage loop this is a first-order low-pass filter in the sampled domain, H(z) = (1 - a) / (1 - a z^-1). Its gain at DC is exactly 1, so the memory causes no static error. Its pole is at z = a, an equivalent continuous pole at -ln(a) fs / 2 pi. At frequencies well below fs it acts as an added delay of a / (1 - a) sampling periods, which adds to the converter's latency in the loop's phase budget.

We take a from the ramp's full-window step from 0.772 to 1.028 V. The held node is read at the sampling instant before the step and at the first and third after it. For the recursion above, the first reading's distance from the third, over the step from the third, is a(1 + a)/(1 + a + a^2), whatever the sampler's gain and pedestal, and that is solved for a. The 1 kOhm source and the sampler's input capacitance form part of the measured memory. On the tt ramp the first sample after a step lagged by more than the later ones decayed, because the input node itself settles through the source, so the first-order fit is the pessimistic one for later samples.

The table gives the gain and phase at frequencies from 100 kHz to 10 MHz, which covers the crossover of a buck voltage loop sampled at this rate.

<!-- sampler memory: written by doc/datasheet_tables.py -->

From the held node of the ramp's full-window step (0.772 to 1.028 V) in build/ramp_reltol (schematic converter, ramp bench).

| Corner | a | Equivalent pole (MHz) | Delay at low frequency (ns) | Gain, phase at 0.1 MHz | Gain, phase at 0.3 MHz | Gain, phase at 1 MHz | Gain, phase at 3 MHz | Gain, phase at 10 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3175 | 18.3 | 4.65 | 1.0000, -0.17 deg | 0.9999, -0.50 deg | 0.9987, -1.67 deg | 0.9881, -4.94 deg | 0.8907, -14.10 deg |
| slow_cold | 0.4129 | 14.1 | 7.03 | 1.0000, -0.25 deg | 0.9998, -0.76 deg | 0.9976, -2.53 deg | 0.9794, -7.42 deg | 0.8283, -20.03 deg |
| fast_hot | 0.2747 | 20.6 | 3.79 | 1.0000, -0.14 deg | 0.9999, -0.41 deg | 0.9990, -1.36 deg | 0.9909, -4.03 deg | 0.9131, -11.73 deg |

<!-- end of sampler memory -->

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise is estimated from a .noise analysis of the sense stage frozen in its integration phase. The deck (bench/noise.sp) holds the input pair, its tail and the clkc switches at the operating point where both sense nodes sit at mid-swing, with the kit bias driving the tail. It takes the differential current into the sense nodes as the output and refers it to the input.

The integration time is measured in the same deck on a whole comparator at tap 8, from clkc rising to its sense node reaching mid-swing. An integration over a time T has a noise bandwidth of 1/(2T), so the input-referred density is integrated from 1 kHz to that frequency. Noise below 1 kHz shows up as slow offset drift, which the trim does not follow. The same deck checks that the kit's res_high_po makes thermal noise in .noise, by comparing a resistor strip's measured density with 4kTR. The sense stage's figure comes from its MOS devices, because the controlled source that forms the output is noiseless and the bias reaches the pair only as a common-mode current.

<!-- noise: written by doc/datasheet_tables.py -->

From `make noise` in build/noise/spec/noise/tt (schematic sense stage, tt). This is an estimate.

| Quantity | Value |
|---|---|
| Integration time, clkc rising to the sense node at mid-swing | 0.699 ns |
| Noise bandwidth, 1/(2 T) | 715.6 MHz |
| Current in each input device, mid-integration | 26.23 uA |
| Input-referred density at the top of the band | 13.50 nV/rtHz |
| Input-referred noise, 1 kHz to the band edge | 360.1 uV rms |
| res_high_po check: measured over 4kTR density, at 10.9 kOhm | 1.000 |

<!-- end of noise -->

## Regenerating this sheet

The marked sections are written by doc/datasheet_tables.py, and the plots by doc/plots.py. Both read a signoff run folder, by default the whole run in build/signoff/outskew. The power split and the noise estimate come from benches that gate nothing and live in bench/datasheet.toml.

```
signoff run signoff/outskew.toml
make power-blocks noise
make datasheet plots
```

Figures from a bench run on its own are regenerated the same way, naming its folder. The sheet was last written from these folders, all schematic (model for the linearity and agreement rows):

| Folder | Run |
|---|---|
| build/signoff/outskew | the whole `signoff run signoff/outskew.toml` of the clean-clone `.ci/run` of commit 674d4c4 (2026-12-22), which also gives the ramp, trim, decision and power tables and the plots |
| build/clockgen_tt | `signoff sim signoff/outskew.toml clockgen --corner tt` on the same netlists |
| build/power_blocks, build/noise | `make power-blocks noise` on the same netlists |

```
python3 doc/datasheet_tables.py --run build/signoff/outskew --run-name "clean-clone .ci/run of 674d4c4" \
    --clockgen build/clockgen_tt
python3 doc/plots.py ramp build/signoff/outskew
python3 doc/plots.py trim build/signoff/outskew
python3 doc/plots.py linearity build/signoff/outskew
```
