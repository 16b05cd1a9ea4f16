# Outskew

Outskew is a 4-bit windowed flash ADC IP on SKY130 for the digital voltage loop of a buck controller.
It samples the feedback node at 100 MS/s and compares it with fifteen taps of a res_high_po ladder
from 0.772 to 1.028 V, so it resolves plus or minus 128 mV about the 0.9 V target in 16 mV steps. It
runs from 1.62 to 1.98 V and from -40 to 125 C. Each comparator is a time-domain comparator: a
dynamic sense stage turns the input difference into a difference in discharge time, two threshold
inverters whose switching points a 4-bit offset trim shifts in opposite directions pick up the
falling edges, and an SR latch working as an arbiter passes the first edge. A hold latch keeps each
decision until the next one.

```
 vin --1k-- [sampler] --vhold--+-------+-- ... --+
                               |       |         |
 refp --+                   [slice15] [slice8] [slice1] --> d15 ... d1 --> [encoder] --> code[3:0]
        R  tap15 ... tap8 (0.900 V) ... tap1      R
 refn --+-------------------------------------------+
 clk --> [clockgen] --> phi, phib (sampler), clkc (comparators); clk (encoder)
```

## Results

<!-- results: written by doc/results_table.py from the run named below -->

From the whole signoff run of 2026-12-20 on a clean clone (.ci/run 26.8 min wall on 8 cores), whose verdict was SIGNOFF OPEN; every failed row is on signoff/pending. Figures come from: logic (Icarus, OpenROAD), schematic.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| conversion_tt | at most 0 | 2 | tt | fail, pending | schematic |
| missing_codes | at most 0 | 0 | tt | pass | schematic |
| monotonic | at most 0 | 3 | fast_hot | fail, pending | schematic |
| decision_1mv | at most 4 | 2.64375 ns | slow_cold | pass | schematic |
| offset_sigma | at most 5 | 3.834499 mV | fast_hot vdd=1.62, sigma of 30 samples | pass | schematic |
| trim_span_negative | at least 15 | 25.0488 mV | tt | pass | schematic |
| trim_span_positive | at least 15 | 21.0938 mV | tt | pass | schematic |
| trim_step_min | at least 2 | 1.92871 mV | tt | fail, pending | schematic |
| trim_step_max | at most 2.5 | 9.30176 mV | fast_hot | fail, pending | schematic |
| kickback_peak | at most 4 | 2.61534 mV | fast_hot | pass | schematic |
| kickback_settled | at most 0.5 | 0.232662 mV | slow_cold | pass | schematic |
| power | at most 1.2 | 0.773543 mW | tt | pass | schematic |
| linearity_yield | | | | fail, pending: there is no [[bench]] named linearity yet | |
| model_agreement | | | | fail, pending: there is no [[bench]] named agreement yet | |
| logic_bench | | | | fail, pending: there is no [[bench]] named logic yet | |
| logic_reset | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_routed | at most 0 | 0 | tt | pass | logic (Icarus, OpenROAD) |
| logic_setup_slack | at least 0 | 0.1695 ns | tt | pass | logic (Icarus, OpenROAD) |
| logic_hold_slack | at least 0 | 0.3147 ns | tt | pass | logic (Icarus, OpenROAD) |
| transition_offset | at most 8 | 13 mV | tt | fail, pending | schematic |
| capture | at most 0 | 0 | tt | pass | schematic |
| clock_stop | at most 0 | 0 | tt | pass | schematic |
| out_of_window | at most 0 | 0 | tt | pass | schematic |
| sampler_on_resistance | at most 500 | 457.022 Ohm | slow_cold | pass | schematic |

Trim step and span at each corner (schematic, trim bench):

| Corner | trim_step_min (mV) | trim_step_max (mV) | trim_span_negative (mV) | trim_span_positive (mV) |
|---|---|---|---|---|
| tt | 1.93 | 5.15 | 25 | 21.1 |
| slow_cold | 2.44 | 7.59 | 31.2 | 28.7 |
| fast_hot | 3.86 | 9.3 | 46.2 | 38.2 |

<!-- end of results -->

## Blocks

| Block | File | Ports |
|---|---|---|
| outskew_sampler | netlist/outskew_sampler.spice | vin vhold phi phib vdd vss |
| outskew_clockgen | netlist/outskew_clockgen.spice | clk phi phib clkc vdd vss |
| outskew_trim_inverter | netlist/outskew_trim_inverter.spice | in out trim0 trim1 trim2 trim3 vdd vss |
| outskew_comparator | netlist/outskew_comparator.spice | vin vref clkc trim0 trim1 trim2 trim3 dout vdd vss |
| outskew_slice | netlist/outskew_slice.spice | vin tap_lo tap_hi clkc trim0 trim1 trim2 trim3 dout vdd vss |
| outskew_adc | netlist/outskew_adc.spice | vin refp refn clk trim1_0 ... trim15_3 d1 ... d15 vdd vss |
| outskew_encoder | rtl/outskew_encoder.sv | clk rst_n therm[14:0] code[3:0] |
| outskew_encoder_cells | netlist/outskew_encoder_cells.spice (generated from the routed encoder by flow/cells_spice.py) | clk rst_n therm0 ... therm14 code0 ... code3 vdd vss |

The trim code of each comparator is two's complement on trimk_3 (sign) to trimk_0, from -8 to +7,
and 0 is the centre code. A positive code raises the trip point. dk is high when the sample is above
tap k.

## Design

We follow the plan's architecture; the points below are where the first cut made a choice of its own.

- Sampler. A transmission gate of a 20/0.15 nfet_01v8_lvt and a 60/0.35 pfet_01v8_lvt, with
  half-size dummies on both sides and a 1.5 pF MIM hold capacitor. An equal MIM capacitor on the
  input side makes the channel charge divide evenly at every corner, which held the pedestal within
  about 0.5 mV over the window in the sampler bench at all three corners. The price is memory: with
  the 1 kOhm source charging 3 pF, 31 % (fast_hot) to 45 % (slow_cold) of a full-window step remains
  after one track phase (step_error_mv of the ramp). For the voltage loop this is a first-order
  filter of 13 to 19 MHz at 100 MS/s, and the model will carry it.
- Clock generator. Built from the kit's regular devices rather than library cells, whose
  high-threshold PMOS stretched the non-overlap to 0.9 ns at slow_cold. phi is a NOR of inverted clk
  and clkc, phib a NAND of delayed clk and inverted clkc, and clkc rises only once phi and phib have
  switched.
- Comparator. The lvt input pair (2.5/2.6) sits under clkc switches on its drains, so it draws nothing
  in precharge. Opposite-phase lvt dummies on both inputs take back the charge that the drains push
  into the gates when clkc rises. Each sense node drives a threshold inverter whose pull-up and
  pull-down are banks of identical long devices, six always on and binary legs of 1, 2, 4 and 8 set
  by the trim code, complementary on the two sides. A NAND arbiter passes the first rising inverter
  output, and a NAND hold latch keeps the decision through precharge and through a stopped clock.
- Slice and ladder. Each segment is four 5.73/1.0 res_high_po strips in parallel (32 Ohm), and each
  tap carries 2 pF of lvt MOS capacitance.
- Slice layout. layout/outskew_slice.py draws the slice with klayout.db into
  build/gds/outskew_slice.gds, 110.9 by 79.1 um (doc/slice-layout.png, `make png`). The ladder
  segment's four strips sit at the left edge, where tap_hi meets the next slice's tap_lo on met2,
  and the decoupling fills the column above them. The comparator is built from row pairs with a
  routing channel between each pair. The input pair is a 2 by 2 common-centroid quad of half-width
  devices with a dummy at each end of both rows, and every vin-side device has its vref-side
  partner mirrored about the centre line. Its devices are a table (name, type, W, L, fingers, nets,
  diffusion rows, x), each channel gets one met2 track a net, and nets that leave a channel climb on
  met3 trunks at x positions listed in the script. vin, clkc, vdd and vss run the full height on
  met3, so slices abut. The slice's share of the wire estimates (vin, clkc and the tap) sits in
  outskew_adc, so the slice netlist has no ideal capacitor and matches the drawing. The slice is DRC
  clean in KLayout and Magic and matches its netlist (`signoff run signoff/outskew_slice.toml`).
  Extracted, it misses the decision row, so the converter's benches still run the schematic slice.
- Model. model/outskew_model.sv is a real-number SystemVerilog converter for Icarus, with the
  sampler as a gain, offset and memory and each comparator as a trip point, trim step and decision
  time. The linearity and agreement benches write its parameter file from transistor runs at the
  corner being modelled, as the model notes in doc/ describe. The fifteen comparators are
  characterised together in one ngspice process a corner, whose transient is paused after every
  conversion to move each comparator's own input and trim code.
- Encoder. The thermometer code is registered on clk rising, bubble-corrected by a three-input
  majority and counted in a second register, so code[3:0] appears one clock after the decision is
  registered. The register at the input leaves the whole period to the count.

## Speed

One conversion of the converter deck takes about 6 s of CPU on one ngspice thread at tt: the ramp
of 183 conversions took 18.4 minutes (`signoff sim signoff/outskew.toml ramp --corner tt`,
schematic). The ramp therefore runs from 0.748 to 1.052 V, the window plus 1.5 LSB at each end, in
2 mV steps, with a tail of 30 conversions for the range checks and the clock stops. That is longer
than the 10 minutes a corner we aimed at: the converter carries about 1,300 devices, and the step
must stay at 0.1 ns (doc/failures/ramp-step-size.md). The power bench, which carries the encoder as
kit-cell transistors too, took 9.7 minutes at tt. `.ci/run` on a clean clone took 26.8 minutes of
wall time on 8 cores, with other simulations running beside it; the slice's own `signoff run` in it
took about 4 minutes, most of it the decision bench on the extracted slice at slow_cold.

## Status

The converter is the first cut at transistor level. It converts at every corner with all 16 codes,
but the ramp still shows two or three reversals near the top of the window, so conversion_tt and
monotonic are not met, and the transitions sit up to 13 mV below their taps. The trim spans reach
15 mV everywhere while the steps do not stay within 2.0 to 2.5 mV. The slice is drawn and matches
its netlist, and its extracted decision time is still too long.

A revised comparator was designed and taken out again before it reached the converter
(doc/attempts/comparator-revision-1.md). Its tailed pair with the I/gm bias cleared every reversal
of the ramp at all three corners (transitions within 5, 7 and 9 mV of their taps), and its arbiter
block showed no preference or memory above 0.01 ps, but its ratioed threshold inverter broke the
power and offset rows that the first cut meets. The next attempt keeps the tail, the bias and the
arbiter and gives the inverter a current limit a side.

Each unmet row, and every part not built yet (the comparator revision, the drawn slice in the
converter, the model, the circuit, model and logic faults, the datasheet), is a row of
signoff/pending with its figure, and doc/attempts/ records what was tried. The crossed corners of
the sampler and clock generator are in doc/crossed-corners-frontend.md, and those of the revised
threshold inverter and arbiter in doc/crossed-corners-threshold.md.

## Tools and set-up

The project needs ngspice, the SKY130 kit (sky130A under $PDK_ROOT, with sky130_fd_pr and
sky130_fd_sc_hd), Icarus Verilog, Yosys, OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy
and pytest, and `signoff`, the sign-off command installed on these machines. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on signoff/pending, which
CI prints.

Two commands do all the set-up and running on a fresh machine:

- `make ramp` runs the converter's ramp at typical and prints its figures and the code of every
  conversion.
- `make test` runs `.ci/run`, which installs pytest and NumPy, runs `python3 -m pytest -q tests`,
  draws the slice's GDS and runs `signoff run` on signoff/outskew_slice.toml and
  signoff/outskew.toml, then prints signoff/pending and its own wall time.

`make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a file |
| layout/ | the klayout.db script that draws the slice, and the script for its picture |
| bench/ | ngspice decks, the ramp's post script and the model's command benches |
| model/ | the real-number model, its testbench, and the characterisation decks and scripts |
| rtl/, tb/ | the encoder in SystemVerilog, its logic and reset benches for Icarus |
| flow/ | the encoder's OpenROAD flow: configuration, SDC, run script, figure reader, SPICE writer |
| signoff/ | configuration, the copied limits (outskew.limits.toml, never edited here) and the pending list |
| tests/ | pytest tests of the project's own measurements; cases/ holds the inputs they use, fixtures/ the signoff headers |
| doc/ | design review table, model notes, design failure notes, attempt records, results-table generator |
