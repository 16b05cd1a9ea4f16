# Crossed corners of the threshold inverter and arbiter

The three signoff corners pair slow devices with cold and a low supply, and fast devices with hot and
a high supply. We ran the threshold inverter's DC bench (trim_inverter) and the arbiter bench once at
the crossed conditions below, outside CI. The crossed corners were added as extra corners in a scratch
configuration that includes signoff/outskew.toml. All runs are schematic.

## Threshold inverter (pull-up limit, six fixed units)

The switching point is that of an inverter with its input tied to its output, with vbias from
outskew_bias and pbias from the comparator's reference and diode. The steps are the falls of the
switching point from one pin code to the next, over all fifteen.

| Condition | Process, temp, vdd, passives | Switching point at code 8 (V) | Smallest step (mV) | Largest step (mV) |
|---|---|---|---|---|
| tt | tt, 27 C, 1.80 V | 0.727 | 2.64 | 13.1 |
| slow_cold | ss, -40 C, 1.62 V, high | 0.639 | 0.44 | 2.74 |
| fast_hot | ff, 125 C, 1.98 V, low | 0.709 | 10.4 | 19.2 |
| ss, -40 C, 1.98 V | high | 0.766 | 1.80 | 9.21 |
| ss, 125 C, 1.62 V | high | 0.659 | 3.34 | 14.6 |
| ff, 125 C, 1.62 V | low | 0.683 | 4.49 | 18.1 |
| ff, -40 C, 1.98 V | low | 0.792 | 2.63 | 13.8 |
| ss, -40 C, 1.62 V, passives low | low | 0.639 | 0.44 | 2.74 |
| ff, 125 C, 1.98 V, passives high | high | 0.709 | 10.4 | 19.2 |

Nothing stops working at the crossings: the switching point stays between 0.64 and 0.79 V and moves
the same way with the code everywhere. The inverter's own step spreads by a factor of about six from
slow_cold to fast_hot, which is the DC side of the step spread recorded in doc/attempts/trim-7.md.
The passives do not bear on this bench, which holds no resistor or capacitor of the kit outside the
bias's sense resistor, so the crossed-passive rows repeat the signoff corners.

## Arbiter

The arbiter block is unchanged since these runs. Each was `signoff sim` of the arbiter bench with the
supply or the temperature of a signoff corner overridden.

| Condition | Command | Arbiter preference (ps) | Arbiter memory (ps) | Hold errors |
|---|---|---|---|---|
| ss, -40 C, 1.98 V | `--corner slow_cold --at vdd=1.98` | 0.001 | 0.009 | 0 |
| ss, 125 C, 1.62 V | `--corner slow_cold --at temp=125` | 0 | 0.010 | 0 |
| ff, 125 C, 1.62 V | `--corner fast_hot --at vdd=1.62` | 0 | 0.010 | 0 |
| ff, -40 C, 1.98 V | `--corner fast_hot --at temp=-40` | 0 | 0.010 | 0 |

Both arbiter figures stay at the bisection's 0.01 ps resolution, under the 0.5 ps of the arbiter
rows, and the edges into the NAND latch take 27 to 47 ps. The decision and trim benches were not run
at the crossed conditions.
