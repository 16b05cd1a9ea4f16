# Trim step, attempt 6

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: the fixed parts of the threshold inverter are no longer like the legs. The fixed
pull-down is 24 regular 0.42/0.15 units and the fixed pull-up 4 lvt 0.42/0.35 units and 14 regular
0.42/0.15 units, all without switches. The binary legs are lvt units with their switches on the output
side, 0.42/0.15 pulling down and 0.42/0.35 pulling up. At slow_cold the regular devices lose more
strength than the lvt legs, so a leg moves the switching point further where the headroom is
smaller. The half-step correction units are lvt leg units. Everything else is as in attempt 5,
including the untailed sense stage.

DC figures of the inverter alone (trim_inverter bench), ratio as in attempt 5:

| Corner | switching point at code 0 (V) | mean ratio | smallest | largest | largest over smallest | same, both sides summed |
|---|---|---|---|---|---|---|
| tt | 0.815 | 0.00790 | 0.00644 | 0.01016 | 1.58 | 1.08 |
| slow_cold | 0.799 | 0.00855 | 0.00760 | 0.01090 | 1.43 | 1.26 |
| fast_hot | 0.851 | 0.00851 | 0.00683 | 0.01090 | 1.60 | 1.07 |

The mean ratio now spreads by 1.08 over the three corners (1.92 in attempt 5) and by 1.25 over these
and the four crossed corners of doc/crossed-corners-threshold.md. One inverter's steps tilt from
one end of the code to the other, but the vin and vref inverters run at opposite ends, so the
comparator sees the sum, which stays within 8 % at tt and fast_hot and 26 % at slow_cold.

Comparator figures (trim bench, mV):

| Corner | Tap | span negative | span positive | step min | step max |
|---|---|---|---|---|---|
| tt | 1 | 37.96 | 36.77 | 4.66 | 5.66 |
| tt | 8 | 51.20 | 50.15 | 6.27 | 7.79 |
| tt | 15 | 66.26 | 66.67 | 8.06 | 10.64 |
| slow_cold | 1 | 39.38 | 40.58 | 4.83 | 6.57 |
| slow_cold | 8 | 58.30 | 59.03 | 6.88 | 9.03 |
| slow_cold | 15 | 75.81 | 82.10 | 8.84 | 13.40 |
| fast_hot | 1 | 50.76 | 49.63 | 6.20 | 7.62 |
| fast_hot | 8 | 64.21 | 62.92 | 7.84 | 9.69 |
| fast_hot | 15 | 78.08 | 77.27 | 9.42 | 11.94 |

No code reaches the search window. Both spans and trim_step_min pass at every corner, and
trim_step_max fails at every corner. On tap 8 the middle steps are 6.7 mV at tt, 7.9 mV at slow_cold
and 8.4 mV at fast_hot, so the corner spread on the comparator is 1.25, against 1.9 to 5.2 mV at tt and
9.3 mV at fast_hot for the first cut. The centre code sits within 0.52 mV of every tap.

Analysis: the steps are still about three times too large, and they still follow the tap (tap 15's middle
step is 1.6 to 2 times tap 1's) and grow towards the positive codes, as the untailed pair's current does.
On tap 8 the stage refers twice the DC ratio to the input as 0.42 V at tt, 0.46 V at slow_cold and
0.49 V at fast_hot. With the tail, 2.3 mV needs that figure near 0.14 V. Decision times on tap 1 with
this inverter are 3.46 ns at tt, 3.34 ns at slow_cold and 3.96 ns at fast_hot (decision bench), so a
larger inverter for more even steps at slow_cold does not fit on this stage. The same inverter
raises the converter's power to 2.79 mW and the offset sigma to at least 17.6 mV, so it is not yet a
usable design (doc/failures/trim-inverter-crowbar.md, doc/failures/trim-inverter-unit-mismatch.md).

Run: trim, trim_inverter and decision benches with `signoff sim` at tt, slow_cold and fast_hot,
schematic.
