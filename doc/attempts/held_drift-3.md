# Held-node drift, attempt 3

Rows: held_drift (own row, at most 2.0 mV), then conversion_tt, monotonic and transition_offset.

What changed: the 3.0 pF hold and balance capacitors of attempt 1, and the pull-down of each
comparator's clkb inverter from 0.5/0.15 to 2/0.15, so that the clkb dummies form their channels
sooner after clkc rises and less of the neutralisation is still arriving when the bench opens its
window at 0.5 ns (doc/attempts/held_drift-1.md). The dummies stay at 2.0/0.9. The nodes were not
saved on this copy, so the earlier timing is expected rather than seen.

Figures (held bench, `signoff sim signoff/outskew.toml held --corner CORNER`, schematic, on a copy of
the tree with these netlists):

| Corner | main | 3.0 pF | 3.0 pF and 2/0.15 clkb pull-down |
|---|---|---|---|
| tt | 2.98 | 1.68 | 1.68 |
| slow_cold | 2.93 | 1.63 | 1.80 |
| fast_hot | 4.47 | 2.38 | 2.19 |

The clkb pull-down alone, with 1.5 pF, read 3.03 mV at tt. The step at 0.5 ns (held_kick_mv) was
0.52, 7.97 and 7.64 mV on main and 0.20, 4.81 and 4.59 mV here.

The decision, kickback and power benches on the same copy (`signoff sim signoff/outskew.toml BENCH
--corner CORNER`) gave 1.71 ns at slow_cold and 3.33 ns at fast_hot (limit 4.0, 1.71 and 3.32 ns on
main), kickback of 3.02 mV peak and 0.29 mV settled at tt, and 1.12 mW at tt, so the met rows stay
met. Its ramp at tt is in doc/attempts/conversion-4.md.

Outcome: held_drift is met at tt and slow_cold and missed at fast_hot by 0.19 mV. The change was
not adopted (conversion-4.md gives the reasons: the sampler's memory and input current, and
reversals that the ramp's integration error alone can move). netlist/ stays as on main. The change,
if it is wanted later, is two more 27.2 by 27.2 um MIM units in outskew_sampler (one on vhold, one
on vin) and xnbn in outskew_comparator at w=2 l=0.15.

A fourth lever was weighed and not tried for lack of time: a node that rises as the drains fall
(for example each threshold inverter's output through a small dummy on the held node) returns its
charge in a step at that comparator's own decision, not along the drains' fall, and loads the
inverter's limited pull-up, which sets the decision time.
