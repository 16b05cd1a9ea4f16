# Trim step, attempt 9

Rows: trim_step_min, trim_step_max, trim_span_negative and trim_span_positive, taps 1, 8 and 15,
every corner; trim_search_valid beside them.

What changed:
- The trim units no longer switch between X and a floating node. Each unit's far plate goes to vss
  (load on X) or to the sense node (part of the coupling capacitor), so a code only moves units
  between the two and C_X stays the same. The step is then the unit over the coupling capacitor,
  whatever the inverter's gate adds to X at the corner (doc/failures/trim-step-follows-cx.md).
- Every group of units has a twin far node with the same switches and no capacitor, switched the
  other way, so the sense node carries the same switch parasitics at every code
  (doc/failures/trim-switch-junction-on-sense.md).
- The coupling capacitor is 62 units and the fixed load 36, which puts a at about 0.55 at
  slow_cold and 0.50 at fast_hot. Above 0.5, a unit that moves to the load also loads S more. With
  a fixed load of 28 units the step at X's crossing on tap 8 was 2.94 mV at slow_cold against 2.53
  at tt, and with 48 units 2.47 against 2.21, but then the fast_hot edges came after stop.
- X is reset through an lvt transmission gate (doc/failures/x-reset-slow-cold.md), and the trim
  bench lets two conversions pass after every code change.
- The trim bench steps at 20 ps at most. At 0.1 ns five bisections in a row of one comparator on
  tap 8 at slow_cold spread over 2.1 mV (bench/dev/repeat.sp), and at 20 ps they agreed exactly,
  which was most of the scatter of the earlier slow_cold runs. The fresh search's stop time is made before the first run, so that
  `destroy all` no longer removes it (doc/failures/trim-fresh-search-vector.md).

Every trim row is met at tt. At slow_cold trim_step_max misses on tap 15, and at fast_hot
trim_span_positive misses on tap 1.

Figures (trim bench, schematic, `signoff sim signoff/outskew.toml trim --corner CORNER
--schematic`; steps in mV, smallest to largest, and spans in mV):

| Corner | Tap 1 steps | Tap 8 steps | Tap 15 steps | Span negative, worst tap | Span positive, worst tap | Fresh search difference |
|---|---|---|---|---|---|---|
| tt | 2.23 to 2.27 | 2.31 to 2.38 | 2.42 to 2.49 | 18.04 (tap 1) | 15.84 (tap 1) | 0.016 |
| slow_cold | 2.19 to 2.38 | 2.46 to 2.64 | 2.79 to 3.06 | 18.08 (tap 1) | 16.26 (tap 1) | 0.016 |
| fast_hot | 2.08 to 2.23 | 2.16 to 2.27 | 2.19 to 2.31 | 17.18 (tap 1) | 14.94 (tap 1) | 0.016 |

Before this attempt, on the same sense stage and bench at 0.1 ns steps, the steps were 0.76 to
3.37 at tt, 0.12 to 6.07 at slow_cold and 0.87 to 2.77 at fast_hot.

The terms, measured on tap 8 with bench/dev/edges.sp (schematic, each point from its own operating
point, step from the shift of the edge interval over the time gain):

| Corner | I_D/gm (mV) | step at X's crossing | step at the inverter output |
|---|---|---|---|
| slow_cold | 82.5 | 2.70 | 2.53 |
| tt | 79.6 | not run with the final sizes | not run with the final sizes |
| fast_hot | 76.9 | 2.16 | 2.19 |

(coupling capacitor of 61 units and fixed load of 36 with the regular reset switch, one unit less
than the final coupling capacitor.)

What limits the step now:
- On each tap the steps hold within 10 % over the code at every corner, so the
  capacitor ratio is no longer the spread.
- At slow_cold the step grows from tap 1 to tap 15 by 28 %. The pair's I_D/gm follows the tap
  there, as the time gain does (24 % spread at slow_cold, doc/attempts/time_gain-1.md), because the
  loop holds it at tap 1's common mode. At fast_hot the taps agree within 5 %.
- I_D/gm on tap 8 falls by 7 % from slow_cold to fast_hot, and a falls from about 0.55 to 0.50,
  which both lower the step at fast_hot, where the positive span on tap 1 is 0.06 mV short.
- The switches and their twins load the sense node, so at fast_hot the threshold edges come about
  3.5 ns after clkc against 2.2 ns before (tap 8, code 0), with stop at 4.2 ns. The decision, time
  gain and power rows must be rerun on this block.

The offset bench at slow_cold and 1.62 V (30 samples, schematic, its 0.1 ns steps unchanged) gave a
sigma of 4.56 mV on this block, against 4.49 mV before. It was not rerun at tt and fast_hot.

Next: the loop's set point or the pair's tail taken from the tap's own common mode, so that I_D/gm
does not follow the tap at slow_cold; a reset depth that does not grow with vdd (vreset at vm plus a
fixed 0.22 V), which would bring the fast_hot edges back by about 0.7 ns and leaves the step
unchanged (in a scratch deck with vreset forced to vm plus 0.2 to 0.4 V, the step at X's crossing moved
by under 2 % at slow_cold and fast_hot); fewer switch parasitics on S.

The trim bench now takes about 21 CPU minutes a corner (102 probes, 32 settling conversions and the
fresh search, at 20 ps steps), against 10 in the plan.
