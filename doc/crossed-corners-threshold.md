# Crossed corners of the threshold inverter and arbiter

The three signoff corners pair slow devices with cold and a low supply, and fast devices with hot and
a high supply. We also ran the threshold inverter's DC bench and the arbiter bench once at four
crossed conditions, outside CI, by overriding the supply or the temperature of a signoff corner. The
slow runs keep the slow corner's high resistor and capacitor values and the fast runs the low ones.

| Condition | Command | Switching point at code 0 (V) | Mean step over headroom | Comparator step spread in the corner | Arbiter preference (ps) | Arbiter memory (ps) | Hold errors |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | `--corner slow_cold --at vdd=1.98` | 0.893 | 0.00699 | 1.07 | 0.001 | 0.009 | 0 |
| ss, 125 C, 1.62 V | `--corner slow_cold --at temp=125` | 0.796 | 0.00813 | 1.09 | 0 | 0.010 | 0 |
| ff, 125 C, 1.62 V | `--corner fast_hot --at vdd=1.62` | 0.751 | 0.00877 | 1.07 | 0 | 0.010 | 0 |
| ff, -40 C, 1.98 V | `--corner fast_hot --at temp=-40` | 0.842 | 0.00785 | 1.06 | 0 | 0.010 | 0 |

Each run was `signoff sim` of the trim_inverter or the arbiter bench with the options shown,
schematic. The mean step over headroom is the trim_inverter
bench's step_ratio_mean, and the spread in the corner its paired_step_uniformity, the largest over
the smallest sum of two opposite steps.

Nothing failed. Both arbiter figures stay at the bisection's 0.01 ps resolution and under the 0.5 ps
of the arbiter rows, and the edges into the NAND latch take 27 to 47 ps. The mean step over headroom
lies between 0.00699 and 0.00877 at these conditions, against 0.00790 to 0.00855 at the signoff
corners. The switching point falls to 0.751 V at ff, 125 C and 1.62 V, where the sense node must
fall furthest; the decision and trim benches were not run at the crossed conditions.
