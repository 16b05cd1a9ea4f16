# Bias kick, attempt 2

Row: bias_kick (own row, at most 1 mV at every corner).

## Where the kick comes from

We ran the bias bench's circuit in a scratch deck with the supply at DC from the start, 60 ns of
conversions and a 0 V source in series with each tail's gate, each vbias neutraliser and the stop
ramp's mirror in the clock generator, and integrated their currents over the fourth conversion
(`signoff sim signoff/scratch_kick.toml kick_probe --corner tt --schematic`, 20 ps steps). The
sources leave the circuit as committed. vbias moved 3.96 mV up and 5.08 mV down over that
conversion, against 4.9 mV from the bias bench at tt.

| Charge given to vbias at en rising (fC, tt) | Tap 1 | Tap 8 | Tap 15 | Fifteen slices |
|---|---|---|---|---|
| tail gate | 10.9 | 11.5 | 12.5 | 173.9 |
| neutraliser on enb | -11.9 | -11.9 | -11.9 | -178.5 |
| net | -1.0 | -0.4 | +0.6 | -4.6 |

The stop ramp's 16/0.5 mirror adds 5.2 fC at clkc and takes 1.9 fC back at stop. The charge is
matched to within 3 % over the whole line and to within 9 % in any one slice, so the peak is set by
timing and not by size:

- At en rising, enb falls one gate delay before en, and the tails' drains rise with en. The
  neutralisers take about 100 fC off the line before the tails have given up 10 fC, and vbias dips
  by 5.1 mV about 60 ps before the tails catch up. This is the peak at tt.
- At stop, enb rises in about 0.1 ns and the neutralisers return their charge at once. The tails'
  drains then fall with a time constant near 0.12 ns (the tail discharging its own drain as it
  enters triode), and most of the gate charge is taken back only as the drain falls below about
  100 mV, 0.2 to 0.5 ns after en. vbias rises by 3.7 to 4.0 mV in that gap.
- During the evaluation the drains hold within 3 mV (the clamps keep the stacks up), so no charge
  moves with the decisions and the line sits 0.1 mV below its precharge level.

## What changed

Three kinds of fix were tried on scratch copies of the comparator, one at a time. None is in the
committed netlists.

- Isolation (A): each tail's gate and its neutraliser sit on a local node, fed from vbias through a
  res_high_po_0p35 resistor, with an lvt MOS capacitor at the node.
- Timed neutraliser (B): the neutraliser is driven from a node whose edges follow the tail's drain,
  either an inverter on en with a weak pull-up or enb through a series resistor.
- Drain held in precharge (C): not simulated. To keep the tail in saturation through precharge it
  must carry its current, about 61 uA for the 6.6 ns of precharge in every slice, which is about
  1.1 mW against a power row that already reads 2.01 mW of its 1.2 mW.

## Figures

Kick from the scratch transient (largest of the rise and fall of vbias over the fourth conversion,
mV, schematic).

| Variant | tt | slow_cold | fast_hot |
|---|---|---|---|
| committed netlist | 5.08 | not run | not run |
| A1: 11 kOhm (l=10), 10/3 lvt x2 (0.45 pF) | 0.22 | not run | not run |
| A2: 11 kOhm (l=10), 10/3 lvt x9 (2.0 pF) | 0.16 | 0.42 | 0.49 |
| A3: 11 kOhm (l=10), 10/3 lvt x4 (0.9 pF) | 0.11 (bias bench) | not run | not run |
| B1: inverter on en, pull-down 1/0.15, pull-up 0.42/1 | 6.18 | not run | not run |
| B2: the same with a 0.42/0.3 pull-up | 3.31 | not run | not run |
| B3: the same with a 0.42/0.5 pull-up | 3.67 | not run | not run |
| B4: enb through 18 kOhm (l=16) | 1.77 | 1.76 | 5.51 |
| B5: enb through 11 kOhm (l=10) | 2.56 | not run | not run |

The slow_cold and fast_hot figures of A2 include 0.05 to 0.09 mV of the line still settling from
the operating point, since the scratch run is only 60 ns long.

The bias bench itself, with A2's and A3's slices (a copy of bench/bias.py that takes the scratch
slices, `signoff sim signoff/scratch_kick.toml bias_i2_all --corner tt` and `bias_i3_all` and
`bias_i2_loop` at the other corners), against the committed netlist (`bias_p0_loop`, the same copy
on the committed slices with the probes):

| Figure | A3 tt | A2 tt | A2 slow_cold | A2 fast_hot | committed tt | committed slow_cold | committed fast_hot |
|---|---|---|---|---|---|---|---|
| kick_mv | 0.11 | 0.12 | not run | not run | 4.9 | 6.3 | 8.1 |
| startup_ns | 84.8 | no figure | not run | not run | 130 | 251 | not read |
| phase_margin_deg | 79.7 | 87.9 | 93.3 | 84.6 | 68.7 | 72.5 | 71.9 |
| unity gain (MHz) | 2.40 | 1.72 | 2.37 | 0.72 | 3.56 | 4.74 | 1.52 |

The committed kick and start-up figures come from the bias bench on signoff/outskew.toml
(schematic). With A2 the bench gave no start-up figure, because vbias still moved by 2.27 mV over
the last 200 ns of the run (the bench asks for under 0.65 mV). vbias was 2.3 mV from its final value
370 ns after the ramp, well inside the 1 % band, so the start-up itself is not long, but the last
approach is slow. The fifteen local capacitors add about 33 pF to the line's 27 pF at low
frequency, and the loop's crossing falls from 3.56 to 1.72 MHz at tt.

Decision bench (a scratch copy of bench/decision.sp on the variant's slices, schematic):

| Figure | A2 tt | A2 slow_cold | A2 fast_hot | A3 slow_cold | A1 slow_cold | committed tt | committed slow_cold | committed fast_hot |
|---|---|---|---|---|---|---|---|---|
| t_decide_ns | 2.676 | 3.265 | 3.237 | 3.309 | 3.366 | 2.649 | 3.221 | 3.240 |
| time_gain_spread | 0.086 | 0.180 | 0.071 | 0.193 | 0.212 | 0.071 | 0.164 | 0.061 |
| stop_after_decision_ns | 0.727 | 0.317 | 1.222 | 0.274 | 0.218 | 0.758 | 0.378 | 1.200 |

Area of A2: one 10/3 lvt capacitor x9 (270 um2, the size of the tap decoupling) and one
0.35 by 10 um resistor a slice, about 6 % of the 110.9 by 41.9 um slice.

## Outcome

Isolation meets the row. A3 reads 0.11 mV on the bias bench at tt with a start-up of 85 ns and 80
degrees of margin, and A2 reads 0.16, 0.42 and 0.49 mV in the scratch transient at the three
corners. It is not applied yet, for two reasons:

- Each slice now keeps its own net charge. The tail's charge follows its drain's working level,
  which follows the tap (10.9 fC on tap 1 against 12.5 fC on tap 15), so with a fixed neutraliser
  each local node steps by its own amount at en and holds it through the evaluation, about -0.45
  mV on tap 1 with 2 pF and -1.5 mV with 0.45 pF. That lowers tap 1's tail current, so at
  slow_cold its decision slows by 44 to 145 ps and the time gain spreads from 0.164 to 0.180 (A2),
  0.193 (A3) or 0.212 (A1), against an own row of 0.15 that the committed netlist already misses
  there. On the shared line the same differences average out.
- With A2 the bias bench gave no start-up figure at tt, so the largest capacitor would fail
  bias_startup. A3 did not show this, and neither was run through the whole bias bench at
  slow_cold and fast_hot.

The timed neutraliser cannot meet the row on its own. At en rising the tail's charge moves with en
itself, so a drive that comes one gate before en (enb) or one gate after it (an inverter on en)
leaves 3 to 5 mV, and an RC on enb is early at first and late after (1.77, 1.76 and 5.51 mV at tt,
slow_cold and fast_hot with 18 kOhm). At stop the drain falls exponentially, which an inverter's
ramp does not follow.

## What limits the row on this structure

The tail moves from deep triode to saturation at every en edge, and its gate gives up or takes back
about 11.5 fC. Fifteen tails move 174 fC, 6.4 times the 27 fC that takes the line by 1 mV. Any
neutraliser then has to match that charge in time to within a few percent, at both edges and every
corner, and the tail's charge and timing follow its drain, which follows the tap. Isolating each
gate trades the shared kick for a per-slice tail-current error and a heavier line.

Note that the line's decoupling is 32 devices of 10/10 lvt, whose channel's own RC is near 1 ns at
tt by estimate. The kit's model is quasi-static and ignores it, so the simulated line holds its
edge-rate kicks better than the silicon would. A local capacitor with a 3 um channel is about ten
times faster.

## Next

- A3 through the whole bias bench and the decision bench at every corner, and a stronger pull-down
  in the bias output stage (xsink1 to xsink3) if the larger local capacitor of A2 is wanted.
- A neutraliser per slice that follows the tap, for example a capacitor to enb in series with one to
  the slice's own tap, so that the local step does not depend on the tap and the local capacitor can
  be smaller.
- Combine A with B4, which should lower the local node's spike at the en edges (about 12 mV on 0.45
  pF at tt, before the sense nodes are released) and lets the local capacitor shrink further.
