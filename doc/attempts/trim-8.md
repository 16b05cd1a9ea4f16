# Trim step, attempt 8

Rows: trim_step_min, trim_step_max, trim_span_negative and trim_span_positive, taps 1, 8 and 15,
every corner; trim_search_valid beside them.

What changed: the third comparator's trim, which moves the switching point by a ratio of MIM unit
cells (outskew_threshold). Each unit is two 1 by 1 um cells in series; the coupling capacitor is 52
units and the fixed load 18, and the trim units are 1, 2, 4 and 8 with a centre unit. The trim bench
searches all sixteen codes on three taps in one transient a corner.

Figures (trim bench, schematic comparator, the threshold blocks' lvt inverters on the sense stage
before its sizing round; steps in mV, min to max):

| Corner | Tap 1 | Tap 8 | Tap 15 | Spans, worst tap (mV) |
|---|---|---|---|---|
| tt | 1.99 to 2.28 | 2.06 to 2.38 | 2.17 to 2.45 | 17.25 / 15.61 |
| slow_cold | 2.17 to 3.72 | 2.38 to 4.38 | 0.94 to 4.91 | 24.6 / 22.7 |
| fast_hot | 1.54 to 1.64 | 1.57 to 1.78 | 1.85 to 2.77 | 12.7 / 11.3 |

The terms, measured one by one at tt: an off unit leaves 25 % of its capacitance on X through its
switch node's junction, so a step is worth 0.75 of a unit; the sense stage puts about 20 fF of its
own on each sense node; the step grows by about 5 % from tap 1 to tap 15 and is smallest at the
negative end of the code. At slow_cold the inverter's own delay (about 0.8 ns) is comparable to the
integration time (about 0.9 ns), and since the trim also changes how fast X falls, the step grows
by roughly 1 + t_d / (2 t_c). At fast_hot the sense nodes fall at 0.26 V/ns and on taps 1 and 8 the
edges came after stop. The one-transient trip point at code 0 on tap 8 sat 0.3 to 0.5 mV from a
bisection from an operating point at tt (doc/failures/trim-fresh-op-first-conversion.md).

What limits the step on this structure: the inverter's delay and the reset depth, which follow the
corner, are outside the capacitor ratio, and the off unit's residue is a junction in series with a
MIM cell. The capacitor ratio alone held within 5 % over the taps at tt.

Next: the trim bench on the frozen sense stage (these figures predate its sizing round), a faster
threshold edge at slow_cold, and a reset depth that does not grow with vdd at fast_hot.
