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

After power-up the comparators decide against a bias that is still settling, so their codes are not valid at first. ready waits 102 clock cycles from the release of rst_n, which covers the bias start-up limit of 1000 ns (100 cycles at 100 MHz) and the two registers of the encoder. With rst_n released at the end of a 1 us supply ramp, the extracted bias has settled within 1 % before ready rises at every corner. Slice 8, with its input 16 mV either side of its tap through 1 kOhm, decides right in all 20 samples from the one whose code comes out as ready rises at tt, slow_cold and fast_hot.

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

From the clockgen bench in build/clockgen_tt and the decision bench in build/signoff/outskew (schematic).

| Event | tt (ns) | slow_cold (ns) | fast_hot (ns) |
|---|---|---|---|
| phi falls, sampler opens | 0.136 | not run | not run |
| clkc rises after phi falls, evaluation starts | 0.259 | not run | not run |
| decision at 1 mV, after clkc rises, worst tap and sign | 2.731 | 3.538 | 3.269 |
| clkc falls after clk rises, precharge | 0.265 | not run | not run |

<!-- end of timing -->

<!-- latency: written by doc/datasheet_tables.py -->

The longest delay from a clk rise to a change of code[3:0] was 0.555 ns over 32 bit changes, in the routed encoder's cells at tt (`make power-blocks`, build/power_blocks/spec/power_blocks/tt). With it, code[3:0] is valid 15.56 ns after the sampling instant at 100 MS/s.

<!-- end of latency -->

## Results

Every row of the specification and of the project's own design review is listed with its limit, its worst figure and the corner where that occurred. The last column says whether the figure comes from the schematic, the extracted slice or the model.

Rows not yet met read "fail, pending", and their reasons stand on the project's pending list (signoff/pending).

<!-- results: written by doc/datasheet_tables.py -->

From the run of the netlists of f0a7ebf (outside CI, before model_agreement was put on signoff/pending) in build/signoff/outskew, whose verdict was SIGNOFF FAIL. Figures come from: logic (Icarus, OpenROAD), schematic. The schematic figures take the schematic slice only; with the drawn slice no comparator decides. A failed row on the pending list reads "fail, pending".

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| conversion_tt | at most 0 | 2 | tt | fail, pending | schematic |
| missing_codes | at most 0 | 0 | tt | pass | schematic |
| monotonic | at most 0 | 2 | tt | fail, pending | schematic |
| decision_1mv | at most 4 | 3.53794 ns | slow_cold | pass | schematic |
| offset_sigma | at most 5 | 4.562924 mV | slow_cold vdd=1.62, sigma of 30 samples | pass | schematic |
| trim_span_negative | at least 15 | 16.875 mV | fast_hot | pass | schematic |
| trim_span_positive | at least 15 | 14.8594 mV | fast_hot | fail, pending | schematic |
| trim_step_min | at least 2 | 2.07812 mV | fast_hot | pass | schematic |
| trim_step_max | at most 2.5 | 4.70313 mV | slow_cold | fail, pending | schematic |
| kickback_peak | at most 4 | 1.86891 mV | fast_hot | pass | schematic |
| kickback_settled | at most 0.5 | 0.481344 mV | slow_cold | pass | schematic |
| power | at most 1.2 | 2.01053 mW | tt | fail, pending | schematic |
| bias_startup | at most 1000 | 596.449 ns | fast_hot | pass | schematic |
| bias_phase_margin | at least 45 | 68.8401 deg | tt | pass | schematic |
| linearity_yield | at least 0.9 | 0.4333333 | slow_cold, mean of 30 samples | fail, pending | model (schematic characterisation) |
| model_agreement | at most 0.25 | 3.558 LSB | tt | fail, pending | model (schematic characterisation) |
| logic_bench | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_reset | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_routed | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_setup_slack | at least 0 | 0.2433 ns | tt | pass | logic (Icarus, OpenROAD) |
| logic_hold_slack | at least 0 | 0.293 ns | tt | pass | logic (Icarus, OpenROAD) |
| transition_offset | at most 8 | 10 mV | fast_hot | fail, pending | schematic |
| capture | at most 0 | 0 | tt | pass | schematic |
| clock_stop | at most 0 | 0 | tt | pass | schematic |
| encoder_in_loop | at most 0 | 0 | tt | pass | schematic |
| out_of_window | at most 0 | 0 | tt | pass | schematic |
| sampler_on_resistance | at most 500 | 457.025 Ohm | slow_cold | pass | schematic |
| decision_every_corner | at most 4 | 3.53794 ns | slow_cold | pass | schematic |
| bias_kick | at most 1 | 8.591 mV | fast_hot | fail, pending | schematic |
| held_drift | at most 2 | 23.8044 mV | tt | fail, pending | schematic |
| memory | at most 0.25 | 0.59375 mV | fast_hot | fail, pending | schematic |
| time_gain | at least 5 | 8.5 ps/mV | slow_cold | pass | schematic |
| time_gain_spread | at most 0.15 | 0.170768 | slow_cold | fail, pending | schematic |
| trim_search_valid | at most 0.25 | 0.015625 mV | tt | pass | schematic |
| arbiter_preference | at most 0.5 | 0.001 ps | tt | pass | schematic |
| arbiter_memory | at most 0.5 | 0.165 ps | slow_cold | pass | schematic |

<!-- end of results -->

The table's bias_startup and bias_phase_margin rows are the schematic bias. The drawn bias, extracted, in its own configuration's bias_startup bench on the present layout (`signoff run signoff/outskew_bias.toml` at every corner):

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| startup_extracted | at most 1000 ns | 204 | 382 | 298 | extracted |
| decisions_after_ready | at most 0 of 20 | 0 | 0 | 0 | extracted bias, schematic slice |

## Trim step and span by tap

The trim bench finds the trip point at all sixteen codes on taps 1, 8 and 15. The spans are measured from the centre code to the end codes, and the steps are between adjacent codes. The specification asks for at least 15 mV of span each way in steps of 2 to 2.5 mV. The bench bisects within 100 mV of the tap, so a trip point on that bound (and a span or end step taken from it) is a lower limit rather than a measurement.

<!-- trim: written by doc/datasheet_tables.py -->

From the trim bench's logs in build/signoff/outskew (schematic comparator, trim bench).

| Corner | Tap | Negative span (mV) | Positive span (mV) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|---|
| tt | 1 | 18.28 | 16.11 | 2.27 | 2.33 |
| tt | 8 | 19.06 | 16.77 | 2.36 | 2.42 |
| tt | 15 | 19.78 | 17.42 | 2.45 | 2.52 |
| slow_cold | 1 | 26.97 | 25.17 | 3.23 | 3.89 |
| slow_cold | 8 | 31.78 | 28.39 | 3.80 | 4.30 |
| slow_cold | 15 | 34.12 | 30.92 | 4.08 | 4.70 |
| fast_hot | 1 | 16.88 | 14.86 | 2.08 | 2.14 |
| fast_hot | 8 | 17.41 | 15.30 | 2.17 | 2.20 |
| fast_hot | 15 | 17.97 | 15.80 | 2.23 | 2.27 |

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
| Clock generator and clkc tree | 0.3252 |
| Tail bias | 0.1521 |
| Fifteen slices | 1.4433 |
| Encoder cells | 0.0874 |
| Sum | 2.0078 |

The power bench gave 2.0105 mW in build/signoff/outskew/spec/power/tt.

<!-- end of power by block -->

## Input current

The fifteen comparators kick the held node in every evaluation, and the sampler returns that charge to vin when it tracks. The feedback node therefore sees a mean input current, which is measured over the ramp through the window as the current in the 1 kOhm source resistor. A positive figure flows into vin.

<!-- input current: written by doc/datasheet_tables.py -->

From the ramp's post logs in build/signoff/outskew (schematic converter, ramp bench), mean over the ramp from 0.748 to 1.052 V.

| Corner | Mean current from vin (uA) |
|---|---|
| tt | 0.402 |
| slow_cold | 0.435 |
| fast_hot | 0.367 |

<!-- end of input current -->

## Sampler memory

The sampler does not settle fully in its 5 ns track phase through the 1 kOhm source, so each held value keeps a fraction a of the one before:

    held[n] = (1 - a) settled[n] + a held[n-1]

For the voltage loop this is a first-order low-pass filter in the sampled domain, H(z) = (1 - a) / (1 - a z^-1). Its gain at DC is exactly 1, so the memory causes no static error. Its pole is at z = a, an equivalent continuous pole at -ln(a) fs / 2 pi. At frequencies well below fs it acts as an added delay of a / (1 - a) sampling periods, which adds to the converter's latency in the loop's phase budget.

We take a from the ramp's full-window step from 0.772 to 1.028 V. The held node is read at the sampling instant before the step and at the first and third after it. For the recursion above, the first reading's distance from the third, over the step from the third, is a(1 + a)/(1 + a + a^2), whatever the sampler's gain and pedestal, and that is solved for a. The 1 kOhm source and the sampler's input capacitance form part of the measured memory. On the tt ramp the first sample after a step lagged by more than the later ones decayed, because the input node itself settles through the source, so the first-order fit is the pessimistic one for later samples.

The table gives the gain and phase at frequencies from 100 kHz to 10 MHz, which covers the crossover of a buck voltage loop sampled at this rate.

<!-- sampler memory: written by doc/datasheet_tables.py -->

From the held node of the ramp's full-window step (0.772 to 1.028 V) in build/signoff/outskew (schematic converter, ramp bench).

| Corner | a | Equivalent pole (MHz) | Delay at low frequency (ns) | Gain, phase at 0.1 MHz | Gain, phase at 0.3 MHz | Gain, phase at 1 MHz | Gain, phase at 3 MHz | Gain, phase at 10 MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3240 | 17.9 | 4.79 | 1.0000, -0.17 deg | 0.9999, -0.52 deg | 0.9986, -1.72 deg | 0.9877, -5.09 deg | 0.8871, -14.47 deg |
| slow_cold | 0.4276 | 13.5 | 7.47 | 1.0000, -0.27 deg | 0.9998, -0.81 deg | 0.9974, -2.68 deg | 0.9777, -7.86 deg | 0.8169, -21.02 deg |
| fast_hot | 0.2806 | 20.2 | 3.90 | 1.0000, -0.14 deg | 0.9999, -0.42 deg | 0.9989, -1.40 deg | 0.9905, -4.15 deg | 0.9102, -12.05 deg |

<!-- end of sampler memory -->

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator's noise is estimated from a .noise analysis of the sense stage frozen in its integration phase. The deck (bench/noise.sp) holds the input pair, its tail and the clkc switches at the operating point where both sense nodes sit at mid-swing, with the kit bias driving the tail. It takes the differential current into the sense nodes as the output and refers it to the input.

The integration time is measured in the same deck on a whole comparator at tap 8, from clkc rising to its sense node reaching mid-swing. An integration over a time T has a noise bandwidth of 1/(2T), so the input-referred density is integrated from 1 kHz to that frequency. Noise below 1 kHz shows up as slow offset drift, which the trim does not follow. The same deck checks that the kit's res_high_po makes thermal noise in .noise, by comparing a resistor strip's measured density with 4kTR. The sense stage's figure comes from its MOS devices, because the controlled source that forms the output is noiseless and the bias reaches the pair only as a common-mode current.

<!-- noise: written by doc/datasheet_tables.py -->

From `make noise` in build/noise/spec/noise/tt (schematic sense stage, tt). This is an estimate.

| Quantity | Value |
|---|---|
| Integration time, clkc rising to the sense node at mid-swing | 1.988 ns |
| Noise bandwidth, 1/(2 T) | 251.6 MHz |
| Current in each input device, mid-integration | 8.64 uA |
| Input-referred density at the top of the band | 20.92 nV/rtHz |
| Input-referred noise, 1 kHz to the band edge | 332.6 uV rms |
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
| build/signoff/outskew | the whole `signoff run signoff/outskew.toml -j 7` on the netlists of commit f0a7ebf (2026-12-23, outside CI), which also gives the ramp, trim, decision and power tables and the plots |
| build/clockgen_tt | `signoff sim signoff/outskew.toml clockgen --corner tt` on the same netlists |
| build/power_blocks, build/noise | `make power-blocks noise` on the same netlists |

```
python3 doc/datasheet_tables.py --run build/signoff/outskew --run-name "the run of the netlists of f0a7ebf (outside CI, before model_agreement was put on signoff/pending)" \
    --clockgen build/clockgen_tt
python3 doc/plots.py ramp build/signoff/outskew
python3 doc/plots.py trim build/signoff/outskew
python3 doc/plots.py linearity build/signoff/outskew
```
