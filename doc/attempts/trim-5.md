# Trim step, attempt 5

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: a new threshold inverter and a trim bench on three taps. The inverter has no starving
bank. Every device on the sense node is an input device: 18 fixed pull-down units (regular 0.42/0.15)
and 9 fixed pull-up units (lvt 0.42/0.35), and binary legs of 1, 2, 4 and 8 units on both sides. Each
unit has its own switch between the output and the input device, and one pin enables a pull-down leg
and disables the matching pull-up leg, so the pull-down to pull-up strength ratio moves by nearly
equal factors over the code. The arbiter behind it is the new outskew_arbiter. The sense stage is
still the untailed first cut. The trim bench now runs comparators on taps 1, 8 and 15 in one
bisection and reports the worst of the three.

DC figures of the inverter alone (trim_inverter bench), where the ratio is the fall of the switching
point for one pin code over vdd less the switching point:

| Corner | switching point at code 0 (V) | mean ratio | smallest | largest | largest over smallest | same, both sides summed |
|---|---|---|---|---|---|---|
| tt | 0.844 | 0.00848 | 0.00796 | 0.00980 | 1.23 | 1.14 |
| slow_cold | 0.854 | 0.00560 | 0.00524 | 0.00674 | 1.29 | 1.15 |
| fast_hot | 0.826 | 0.01075 | 0.00966 | 0.01356 | 1.40 | 1.16 |

The mean ratio spreads by 1.92 from slow_cold to fast_hot, against 2.6 for an all-lvt inverter of
the same form with its switching point near 0.86 V.

Comparator figures (trim bench, mV):

| Corner | Tap | span negative | span positive | step min | step max |
|---|---|---|---|---|---|
| tt | 1 | 48.4 | 49.9 | 5.91 | 8.50 |
| tt | 8 | 70.7 | 78.2 | 8.59 | 14.26 |
| tt | 15 | 99.8 | 100.2 | 0.61 | 21.41 |
| slow_cold | 1 | 43.9 | 49.4 | 5.32 | 8.98 |
| slow_cold | 8 | 75.6 | 97.0 | 9.18 | 19.73 |
| slow_cold | 15 | 100.3 | 99.6 | 0 | 27.69 |
| fast_hot | 1 | 65.2 | 66.5 | 8.03 | 10.89 |
| fast_hot | 8 | 84.3 | 87.6 | 10.35 | 14.75 |
| fast_hot | 15 | 99.8 | 100.2 | 5.86 | 18.36 |

On tap 15 the end codes reach the plus or minus 100 mV search window at every corner, so those spans
are lower bounds and the zero and 0.61 mV steps are clipped codes, not measurements.

Analysis: the trim moves the right way at every code on every tap, and both spans pass everywhere,
but every step is two to eleven times the 2.5 mV limit. On this untailed stage the steps follow the
pair's overdrive (tap 1 to tap 15 is about 1 to 2) and grow towards the positive codes, where the vin
side's sense node must fall further and the pair leaves saturation. In the middle of tap 8 at tt a
step is 8.6 mV for a DC ratio of 2 x 0.0085, so the stage refers the ratio to the input as about
0.5 V, about twice the I/gm of 0.25 V that the pair's overdrive gives in square law; the inverter's own delay, which also grows with the pull-down
legs, adds to the static shift. With the tail holding I/gm near 80 mV the same inverter would give
about 2.7 mV at tt if that factor of two stays (an estimate, not a run), and the steps would no longer follow the tap.

Run: trim and trim_inverter benches with `signoff sim` at tt, slow_cold and fast_hot, schematic.
