# Trim step, attempt 4

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: six always-on bank units in place of ten, so each binary leg moves the switching point
further. This is the design in netlist/outskew_trim_inverter.spice.

Figures:

| Corner | span negative (mV) | span positive (mV) | step min (mV) | step max (mV) |
|---|---|---|---|---|
| tt | 25.05 | 21.09 | 1.93 | 5.15 |
| slow_cold | 31.15 | 28.66 | 2.44 | 7.59 |
| fast_hot | 46.19 | 38.23 | 3.86 | 9.30 |

Both spans now pass at every corner, and both step rows fail at every corner. At tt the trip points
from code -8 to +7 lie at -25.94, -20.79, -16.86, -13.39, -10.73, -7.92, -5.38, -2.82, -0.89, 1.11,
3.21, 5.53, 8.34, 11.46, 15.37 and 20.20 mV from 0.9 V: the steps are near 2 mV in the middle and
grow towards both ends, because a strength ratio of additive legs moves the switching point
logarithmically, not linearly. The step also roughly doubles from tt to fast_hot, because the shift
follows the inverter's headroom rather than a fixed fraction of vdd minus the switching point.

Analysis: more always-on units straighten the steps but shrink them, so sizing alone does not reach
the 2.0 to 2.5 mV window at every corner. The next attempt needs a different structure, for example
legs weighted so that the ratio of pull-up to pull-down strength is geometric in the code, and a
pair current held from a replica bias so that I/gm tracks vdd minus the switching point.

Run: trim bench with `signoff sim` at tt, slow_cold and fast_hot, schematic netlist.
