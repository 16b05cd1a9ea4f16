# Outskew

Outskew is a 4-bit windowed flash ADC IP on SKY130 for the digital voltage loop of a buck controller.
It samples the feedback node at 100 MS/s and compares it with fifteen taps of a res_high_po ladder
from 0.772 to 1.028 V, so it resolves plus or minus 128 mV about the 0.9 V target in 16 mV steps. It
runs from 1.62 to 1.98 V and from -40 to 125 C. Each comparator is a time-domain comparator: a
dynamic sense stage turns the input difference into a difference in discharge time, two threshold
blocks, whose switching points a 4-bit offset trim shifts in opposite directions by a ratio of
capacitors, pick up the falling edges, and an SR latch working as an arbiter passes the first edge.
A hold latch keeps each decision until the next one.

```
 vin --1k-- [sampler] --vhold--+-------+-- ... --+
                               |       |         |
 refp --+                   [slice15] [slice8] [slice1] --> d15 ... d1 --> [encoder] --> code[3:0]
        R  tap15 ... tap8 (0.900 V) ... tap1      R
 refn --+-------------------------------------------+        [bias] --> vbias, vcas, vreset
 clk --> [clockgen] --> phi, phib (sampler), clkc and stop (comparators); clk (encoder)
```

## Results

<!-- results: written by doc/results_table.py from the run named below -->

From the run of the netlists of f0a7ebf (`signoff run signoff/outskew.toml -j 7`, 2026-12-23, outside CI, before model_agreement was put on signoff/pending), whose verdict was SIGNOFF FAIL; every failed row is on signoff/pending. Figures come from: logic (Icarus, OpenROAD), schematic. The schematic figures take the schematic slice only; with the drawn slice no comparator decides.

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

Trim step and span at each corner (schematic, trim bench):

| Corner | trim_step_min (mV) | trim_step_max (mV) | trim_span_negative (mV) | trim_span_positive (mV) |
|---|---|---|---|---|
| tt | 2.27 | 2.52 | 18.3 | 16.1 |
| slow_cold | 3.23 | 4.7 | 27 | 25.2 |
| fast_hot | 2.08 | 2.27 | 16.9 | 14.9 |

<!-- end of results -->

## Blocks

| Block | File | Ports |
|---|---|---|
| outskew_sampler | netlist/outskew_sampler.spice | vin vhold phi phib vdd vss |
| outskew_clockgen | netlist/outskew_clockgen.spice | clk vbias phi phib clkc stop vdd vss |
| outskew_bias | netlist/outskew_bias.spice | ref_lo ref_hi vbias vcas vreset vdd vss |
| outskew_threshold | netlist/outskew_threshold.spice | sense out trim0 trim1 trim2 trim3 centre clkc vreset vdd vss |
| outskew_arbiter | netlist/outskew_arbiter.spice | ain aref dout vdd vss |
| outskew_comparator | netlist/outskew_comparator.spice | vin vref clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss |
| outskew_slice | netlist/outskew_slice.spice | vin tap_lo tap_hi clkc stop vbias vcas vreset trim0 trim1 trim2 trim3 dout vdd vss |
| outskew_adc | netlist/outskew_adc.spice | vin refp refn clk trim1_0 ... trim15_3 d1 ... d15 vdd vss |
| outskew_encoder | rtl/outskew_encoder.sv | clk rst_n therm[14:0] code[3:0] ready |
| outskew_encoder (routed cells) | netlist/outskew_encoder_cells.spice (written by OpenROAD at the end of the flow, `make encoder-netlist`) | clk code[0] ... code[3] ready rst_n therm[0] therm[10] ... therm[14] therm[1] ... therm[9] VSS VDD |

The trim code of each comparator is two's complement on trimk_3 (sign) to trimk_0, from -8 to +7,
and 0 is the centre code. A positive code raises the trip point. dk is high when the sample is above
tap k.

The encoder's ready output is low in reset and for 102 clock cycles after rst_n is released, and high
from then on until the next reset. The wait covers the bias_startup limit of 1000 ns (100 cycles at
100 MHz) and the encoder's two registers. With rst_n released at the end of a 1 us supply ramp, the
extracted bias has settled within 1 % before ready rises at every corner, and slice 8, with its
input 16 mV either side of its tap through 1 kOhm, decides right in all 20 samples from the one
whose code comes out as ready rises at tt, slow_cold and fast_hot (decisions_after_ready).

## Design

We follow the plan's architecture; the points below are where the design made a choice of its own.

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
  switched. stop is clkc delayed by a current mirrored from vbias discharging a MIM capacitor, so
  with I/gm held it follows the tail current and the decisions, and comes 3.4 ns after clkc at tt.
- Sense stage. The lvt pair (8.6/0.77, 6.6 um2 a device) sits on a 64/0.5 tail on vbias, near weak
  inversion so that the 80 mV that tap 1 leaves it at slow_cold costs little current. en is clkc
  with stop low. Switches on en sit between the pair and its tail and between each pair drain and
  its cascode (4/0.15 on vcas), so in precharge the pair's drains and source float together near
  their working level, and the two drains are joined until the next evaluation. Each sense node is
  precharged by a 3/0.15 PMOS that lets go about 0.3 ns after en rises, so the charge that the drains
  take as the pair leaves triode comes from vdd and not from the sense node. An lvt clamp (4/0.15 on
  vcas) takes the tail current once a sense node is well past its switching point, so neither drain
  moves until stop opens the switches after every decision. MIM capacitors from each gate and from
  vbias to enb return the charge that the pair and the tail give up at the edges of en.
- Tail bias. outskew_bias holds the pair's I/gm near 80 mV with a replica pair (four copies of the
  comparator's device) across refn and tap 4, whose drain currents a loop holds at 20 to 9, and
  27 pF of lvt gate on vbias. The loop's phase margin is measured with the loop opened at the
  replica's sense resistor in a copy of the netlist, which bench/bias.py finds by its two nets, so
  the same bench serves the schematic and the extracted bias.
- Threshold blocks. Each sense node drives X through a coupling capacitor of 52 units, each unit two
  1 by 1 um MIM cells in series; X carries a fixed load of 18 units, binary trim units of 1, 2, 4 and
  8 with a switch each, and a centre unit, on at the vref side and off at the vin side, so both sides
  carry 8 units at code 0. X is reset in precharge to vreset, and an lvt inverter (4/0.5 pull-down,
  1/1 pull-up with a clocked enable) switches when X falls to its switching point. outskew_bias makes
  vreset from a replica of that inverter plus a depth that is mostly a copy of the tail current
  through 100 kOhm, with 8 % of the rest of the supply, and vcas from a tapped resistor string into
  two diodes.
- Width bins. Every device that the layouts draw in fingers is written in the netlists as one
  finger times m, with the kit's mult parameter at the same count for its mismatch, because the
  kit's models are binned by a finger's width. A 64/0.5 tail written as one device set vbias 8 mV
  lower than its sixteen 4/0.5 fingers at slow_cold (doc/failures/schematic-width-bins.md). The
  clock generator's stop ramp takes its current through four fingers of the tails' 4/0.5.
- Arbiter. The arbiter block sharpens both edges with two inverters a side, passes the first through
  a NAND latch whose stack nodes return to vss in every precharge, and keeps the decision in a NAND
  hold latch through precharge and a stopped clock.
- Slice and ladder. Each segment is four 5.73/1.0 res_high_po strips in parallel (32 Ohm), and each
  tap carries 2 pF of lvt MOS capacitance.
- Slice layout. layout/outskew_slice.py draws the slice with klayout.db into
  build/gds/outskew_slice.gds, 155.8 by 120.1 um (doc/slice-layout.png, `make png`). The ladder
  segment's four strips sit at the left edge, where tap_hi meets the next slice's tap_lo on met2,
  and the decoupling fills the column above them on a tap_lo line of its own. The comparator's
  transistors are five row pairs with a routing channel in each. The arbiter is at the bottom,
  and the ends of its rows carry the trim inverters: the comparator's four complements and each
  threshold block's five pin complements, whose outputs climb on trunks to the twin switches.
  The sense stage comes next, with the pair, tail switches and 64/0.5 tail in its lower row and
  the drain switches, cascodes and clamps in its upper row. The two drain equalisers, the stop
  inverter's NMOS and the enable NAND's series stack sit at its centre, and the enable driver's
  NMOS is split into one 1.25 um finger at each end. The precharge row pair follows, with the
  NAND's and the stop inverter's PMOS and the precharge delay at the centre (the delay's two PMOS
  side by side over their NMOS) and the driver's PMOS split either side of them. The trim
  switches take a row pair of their own, each PMOS under its NMOS, the far plates' switches first
  from the centre line in the order of their buses and the twins outside them. The X reset gate,
  the clocked inverter and its clock complement take the top row pair, just under the arrays and
  beside each side's X bus, so that X's bus ends in that channel, and ain and aref climb to the
  arbiter on met4 trunks beside them. The input pair is a 2 by 2 common-centroid quad of
  4.3/0.77 half devices with a dummy at each end. Device tables list the vin side from the
  centre line outwards, and a packing step mirrors every device onto the vref side with its nets
  renamed, or takes the partner that a REF table names. A device added or resized is one line of
  these tables: QUAD and SENSE_SIDE (pair, tail switch and tail), STACK_CENTRE, STACK_SIDE and
  STACK_SIDE_REF (drain switches, cascodes, clamps, equalisers and the enable's NMOS),
  THRESHOLD_P_* and THRESHOLD_N_* (precharge and the enable's PMOS), TRIM_P_* and TRIM_N_* (trim
  switches), X_P_SIDE and X_N_SIDE (reset gate, inverter, clock complement), ARBITER_P, ARBITER_N and
  TRIM_INVERTERS, UNITS and ARRAY_ROWS (the MIM cells of each threshold block), NEUTRALISERS, and
  TRUNKS, BUSES and PORT_LINES for the x of each net that leaves a channel.
- Threshold capacitor arrays. The two arrays sit above the rows, mirrored about the centre line
  with their buses towards it, and layout/mim.py builds each from a table of the cells each row
  carries. Cells on one met3 bottom plate share it, and their top plates are strapped on met4.
  Every bottom plate is a unit's middle node, so X, the sense node, the far plates and vss carry
  only met4 straps. The coupling capacitor's sense cells and X cells take rows of their own, 15 or
  16 a row. From the comparator upwards each array holds the three trim rows, so that the far
  plates' buses are short, the four fixed-load rows of 9 units, the coupling capacitor's X rows
  and its four sense rows, which close the array, so that X's rows are one block next to the
  comparator and the cmid bus spans eight rows. A fixed-load or trim unit keeps its two cells side by side on one plate,
  and its far plate's strap (vss, or the unit's switched node) leaves the row on its own track.
  Every row starts and ends with vss dummies, a vss dummy row closes each end, and the row next
  to the comparator holds the kick neutralisers. The leading dummies are joined by a met3 strip
  down the first column, and the closing dummies reach vss lines beyond the arrays (the vss port
  line on the vin side, a line of its own on the vref side), so no vss strap runs beside an exit.
  Each net that spans rows leaves its row on a met4 or met2 track in the gap below it and climbs
  to a met3 bus. X's bus is the one nearest its array and the sense bus sits beside cmid's.
  cap_mim_m3_1 is used because met4 carries the straps and met5 is not needed.
- Slice wiring. vin, vbias, clkc, vreset, stop, vcas, vdd and vss run the full height on met3, so
  slices abut. vreset runs at the centre of the vref side between the arrays' buses, so its
  channel track spans only the two reset gates, and in that channel it has a vss track on
  either side. vcas has the same shield in the sense stage's channel, and its port line sits
  beside vss, away from stop. vin and vbias run among the vin array's buses and tap_lo among the
  vref array's, where the neutralisers reach them. The precharge, trim and X rows' channels are
  packed first-fit rather than one track above the other, with X's track at least three levels
  from the clock tracks and the sense node's from stop and stopb. en takes the met3 line beside
  clkc and enb the one beyond it. The slice is DRC
  clean in KLayout and Magic and matches its netlist. `signoff extract` takes about 4 s for it.
  The extracted netlist holds 737 MIM cells (273 of them shorted dummies), 209 MOS devices and the
  four ladder strips on 104 nodes, because Magic writes one device a finger and a cell. X carries
  about 52 fF of wiring, ain 11 fF and the sense node 45 fF (doc/attempts/slice_decision_1mv-6.md).
- Bias layout. layout/outskew_bias.py draws outskew_bias into build/gds/outskew_bias.gds, 126.8
  by 119.4 um (doc/bias-layout.png), from the same row and channel code as the slice
  (layout/rows.py). The replica pair and its 64/0.5 tail form the bottom row. The output,
  start-up, cascode diodes, the reset-level replica's stacked NMOS and the depth current's copy of
  the tail form the row above. The 5/1 PMOS units share one row with the start-up pull-up, the
  replica's stacked PMOS and the depth mirror's two 1/2 PMOS, with the nine low-side diodes
  between the high-side units, and the vreset decoupling faces them. The 27 pF of lvt gate on
  vbias takes four rows of eight 10/10 fingers and the 13 pF on vcas two more. Each row is a table
  in the script (REPLICA, OUTPUT_N, LOADS, LEVELS, DECOUPLING, CASCODE), and RESISTORS, PORT_LINES
  and TRUNKS hold the resistors and the x of each net's line. The resistors stand left of a bus of
  met3 lines that every net leaving its channel climbs to, and the bus moves right with the number
  of strips. Each resistor is a chain of equal 0.35 um strips joined head to head on met1 (twelve
  for the 1262 um reset divider, two for its 110 um half, two for the 105 um vcas tap), which LVS
  merges in series. Ends at the foot of the strips drop to a met2 run of their net below them. It
  is DRC clean in KLayout and Magic and matches its netlist (40 devices after merging). vreset and
  vcas are neighbouring port lines, and the extracted block puts 10.8 fF between them against
  about 1.7 pF of vreset decoupling.
- Model. model/outskew_model.sv is a real-number SystemVerilog converter for Icarus, with the
  sampler as a gain, offset and memory and each comparator as a trip point, trim step and decision
  time. The linearity and agreement benches, both in the configuration, write its parameter file
  from transistor runs at the corner being modelled, as doc/model.md describes. The fifteen
  comparators are characterised together in one ngspice process a corner, whose transient is paused
  after every conversion to move each comparator's own input and trim code, which is valid only for
  a comparator without memory. Each comparator runs its own search, step reading and timing, and
  the deck converts until the slowest has finished. A search places its next probe from the
  measured time between the two threshold edges, and closes its bracket on decisions alone.
- Datasheet. doc/datasheet.md gives the pins, timing, latency, power by block, input current,
  sampler memory, a noise estimate from .noise and every row's figure. Its tables are written by
  doc/datasheet_tables.py from a run folder and its plots by doc/plots.py (`make datasheet plots`).
- Encoder. The thermometer code is registered on clk rising, bubble-corrected by a three-input
  majority and counted in a second register, so code[3:0] appears one clock after the decision is
  registered. The register at the input leaves the whole period to the count.
- Encoder in the converter's runs. The ramp co-simulates the encoder's RTL with Icarus through
  ngspice's d_cosim, behind adc_bridge and dac_bridge models that switch at vdd/2, and takes its
  figures from code[3:0]. The bridges hand the encoder clk 0.21 ns late (the routed clock tree's
  latency at the fast corner) and each dk 0.31 ns late (the input register's setup time at the slow
  corner), so a decision too late for setup at any corner shows in the code. The dk keep their kit
  inverter loads, and the capture and clock-stop checks still read dk. The power bench carries the
  routed encoder as kit-cell transistors on vdd instead, so its power counts.
- Encoder netlist. OpenROAD's write_cdl, called at the end of the flow, writes the routed encoder as
  a subcircuit of kit cells in the kit's SPICE pin order with VSS and VDD, and ngspice reads it as it
  stands. Yosys's write_spice does not serve: from the routed Verilog it orders each cell's pins as
  the Liberty file lists them, not as the kit's subcircuits do, and leaves out VPWR, VGND, VPB and
  VNB, which that netlist does not carry. The subcircuit keeps OpenROAD's name (outskew_encoder) and
  its port order, which the power bench follows.
- Logic bench. tb/outskew_encoder_tb.sv puts the encoder behind the real-number model, which reads
  tests/cases/logic_model_parameters.txt: a sampler with 38 % memory, trimmed comparators, and
  comparators 10 and 11 left at trim code 0 with trip points crossed by 1 mV, so the model's own
  therm carries a bubble. With reset held, the bench finds each comparator's transition level by
  bisection on a held input. It then drives noise-free ramps from 0.70 to 1.10 V and back in
  0.25 mV steps, the rails, and 3,000 random levels held for 1 to 20 conversions with reset asserted
  once between them, and ends with every thermometer code, every single bubble and 20,000 random
  words driven on therm directly. Every code must equal the bubble-corrected count of the therm that
  was registered, and lie within the codes that the transitions give over the inputs of the last 12
  samples, widened by 0.5 mV, because the held input keeps part of earlier samples.

## Speed

One conversion of the schematic converter with the third comparator takes about 9.5 s of CPU at tt
at the default tolerance with KLU (40 ns from an operating point, whose own solution takes about
40 s), and about 12 s with fifteen extracted slices. The ramp therefore runs from 0.748 to 1.052 V
in quarter-LSB (4 mV) steps at the default tolerance, 109 conversions with the range checks and
clock stops. The trim and offset benches search their trip points in one paused transient, a probe
a clock period. The characterisation decks of the model benches (fifteen slices each) are set up in
about 8 s in the hsa mode that signoff's start-up file selects, spend about 35 s on an operating
point by source stepping, and then cost about 16 s a conversion at reltol 3e-4, which their trip
points need (doc/failures/characterisation-setup-time.md).

Minutes a bench and corner, from the run folders of the run of the netlists of f0a7ebf (schematic
slice and bias, `signoff run signoff/outskew.toml -j 7`, one ngspice thread a run, with two or
three other ngspice runs beside it on eight cores, so a little above the CPU time of an idle core):

| Bench | tt | slow_cold | fast_hot | Total |
|---|---|---|---|---|
| linearity (30 samples) | | 128.3 | | 128.3 |
| agreement | 19.4 | 17.0 | 15.3 | 51.6 |
| ramp | 11.8 | 11.9 | 11.8 | 35.5 |
| bias (1.6 us transient and the loop in three clock phases) | 11.0 | 10.6 | 11.1 | 32.7 |
| trim | 8.0 | 8.0 | 8.1 | 24.1 |
| held | 7.5 | 5.4 | 6.6 | 19.6 |
| offset (30 samples) | 4.4 | 4.0 | 4.0 | 12.4 |
| arbiter | 3.3 | 3.6 | 3.1 | 10.0 |
| decision | 2.3 | 2.9 | 1.7 | 7.0 |
| power | 6.1 | | | 6.1 |
| kickback | 1.9 | 1.9 | 1.4 | 5.3 |
| memory | 1.5 | 1.5 | 1.6 | 4.5 |
| sampler | 0.6 | 0.6 | 0.6 | 1.8 |
| flow, logic, reset | 1.9 | | | 1.9 |

That is about 340 minutes, plus the planted arbiter fault's rerun of the arbiter bench, and the
run took 62 minutes of wall time. The same benches took about 650 minutes on the machine of the
clean-clone run of 674d4c4, whose whole `.ci/run` took 98.6 minutes. In the slice's configuration
the decision bench takes about 6 minutes at slow_cold, and in the bias's configuration (`signoff
run signoff/outskew_bias.toml -j 2`) bias_loop takes 2 to 2.5 minutes a corner and bias_startup,
2.2 us of the converter with one whole slice in steps of at most 20 ps, about 5 to 7. signoff
starts its runs in the order of the rows that need them, the specification's rows first, so
agreement, whose row comes after linearity's, starts late and ends the converter's configuration.
The linearity bench's thirty samples are the largest share, about 4 minutes each: two decks a
sample (tt for the trim codes, slow_cold for the trip points), each with its operating point, and
18 to 22 conversions at reltol 3e-4. At the default tolerance the decisions moved by 1 to 2 mV and
some comparators did not decide, so the tolerance stays. The cuts left are the operating points
(the tt deck's solution as the slow_cold deck's starting point) and the agreement's late start, and
the extracted slice, at about 1.8 times the schematic's CPU a conversion, does not fit until they
are made. The model's planted fault (bottom_segment_narrow_strips) reruns the agreement bench at
three corners, about 50 minutes here, so it runs with `--release` only.

## Status

The converter carries the third comparator: a cascoded lvt pair on a wide tail, switched off at both
ends in precharge, clamps that hold its drains after each edge until stop, and threshold blocks that
move the switching point by a ratio of MIM unit cells. The trim units move between the coupling
capacitor and the load on X, so a code leaves C_X alone, and twin switches keep the sense node's
load the same at every code (doc/attempts/trim-9.md). The encoder gives a ready output 102 cycles
after reset, which covers the bias's start-up. Every device that the layouts draw in fingers is now
written in the netlists as its fingers, so the schematic takes the model bins of the drawing
(doc/failures/schematic-width-bins.md). The figures in this section are schematic (model for the
linearity and agreement rows), from the run of the netlists of f0a7ebf whose results table is
above, except those of the drawn blocks below, which are extracted.

Met at every corner on the schematic slice only: missing codes, decision at 1 mV (2.73, 3.54 and
3.27 ns at tt, slow_cold and fast_hot), time gain (14.7, 8.5 and 24.7 ps/mV, least tap), offset
sigma (3.50, 4.56 and 3.34 mV), trim_step_min, trim_span_negative, both kickback rows (0.41, 0.48 and
0.33 mV at the next sampling instant), the bias's start-up (131, 267 and 596 ns) and phase margin
(68.8 deg least), and the arbiter's preference and memory. The logic rows are met too. With the
drawn slice, the converter makes no decision at any corner and its code stays at one value.
missing_codes and decision_1mv are therefore unmet with the extracted comparator that the
specification names, and monotonic and both kickback rows are not shown with it.

Not met, each on signoff/pending: the two reversals at tt (conversion_tt and monotonic), the
transitions' offset from their taps (6, 6 and 10 mV), trim_step_max (2.52, 4.70 and 2.27 mV) and
trim_span_positive at fast_hot (14.86 mV), the time gain's spread at slow_cold (17.1 %), the held
node's drift (23.8, 6.2 and 4.2 mV, the tt figure read over two conversions), the memory (0.58,
0.48 and 0.59 mV), power (2.01 mW), the tails' kick on vbias (5.1, 5.9 and 8.6 mV),
linearity_yield (13 of 30 samples within 0.5 LSB at slow_cold) and the model's agreement at tt
(3.56 LSB, where the transistor converter's codes about transitions 1, 2, 6 and 7 do not repeat;
0.23 LSB at slow_cold and fast_hot). The drawn width bins made slow_cold's reset depth 40 mV deeper,
which raised the trim step there from 4.05 to 4.70 mV and lowered linearity_yield from 22 to 13 of
30, and the ramp at tt now reverses twice against once.

The slice and the tail bias are drawn, DRC clean in KLayout and Magic and matched. The bias's
configuration judges the extracted bias and ends SIGNOFF PASS. From a 1 us supply ramp with the
clock running, in the converter's wiring with one whole extracted slice and fourteen stand-ins,
vbias settles within 1 % in 204, 382 and 298 ns at tt, slow_cold and fast_hot, against 1000, and
slice 8 decides all 20 captures from ready right at every corner; the loop's phase margin is
65.7 deg least (`signoff run signoff/outskew_bias.toml` on the present layouts). The slice was
redrawn with X's rows under the arrays, the trim switches in rows of their own and the arrays'
plates joined down their first column, which took X's wiring from 65 to 50 fF and ain's from 19
to 11 fF. Its configuration still ends SIGNOFF OPEN: the extracted slice decides no 1 mV input at
slow_cold, because X ends its fall at 0.56 V against the 0.53 V that the threshold inverter needs
for a fast edge (doc/attempts/slice_decision_1mv-6.md). The converter's benches therefore take the
schematic slice and bias, and slice_layout stays on signoff/pending.

The ramp reads its codes from the encoder's RTL, co-simulated in the same run, and the logic bench
runs around the real-number model (model/outskew_model.sv, doc/model.md). The crossed corners are in
doc/crossed-corners-comparator.md, doc/crossed-corners-frontend.md and doc/crossed-corners-bias.md.
The datasheet is doc/datasheet.md.

## Tools and set-up

The project needs ngspice with XSPICE and its Icarus co-simulation library (ivlng), the SKY130 kit (sky130A under $PDK_ROOT, with sky130_fd_pr and
sky130_fd_sc_hd), Icarus Verilog, Yosys, OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy
and pytest (matplotlib for the datasheet's plots), and `signoff`, the sign-off command installed on these machines. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on signoff/pending, which
CI prints.

Two commands do all the set-up and running on a fresh machine:

- `make ramp` runs the converter's ramp at typical and prints its figures and the code of every
  conversion.
- `make test` runs `.ci/run`, which installs pytest and NumPy, runs `python3 -m pytest -q tests`,
  draws the slice's and the bias's GDS and runs `signoff run` on signoff/outskew.toml (the
  converter, on the schematic slice and bias until the drawn slice decides) and, beside it on one core, on
  signoff/outskew_slice.toml and signoff/outskew_bias.toml (each drawn block alone), then prints
  signoff/pending and its own wall time.

`make sim BENCH=trim CORNER=slow_cold` runs one bench at one corner while designing, and
`make encoder-netlist` runs the flow and copies the routed encoder's SPICE netlist into netlist/.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a file |
| layout/ | the klayout.db scripts that draw the slice and the bias, their row, channel and MIM array code, and the script for their pictures |
| bench/ | ngspice decks, the ramp's post script and the model's command benches |
| model/ | the real-number model, its testbench, and the characterisation decks and scripts |
| rtl/, tb/ | the encoder in SystemVerilog, its logic and reset benches for Icarus |
| flow/ | the encoder's OpenROAD flow: configuration, SDC, run script, figure reader |
| signoff/ | configuration, the copied limits (outskew.limits.toml, never edited here) and the pending list |
| tests/ | pytest tests of the project's own measurements; cases/ holds the inputs they use, fixtures/ the signoff headers |
| doc/ | design review table, model notes, design failure notes, attempt records, results-table generator |
