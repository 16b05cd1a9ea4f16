# Trim step, attempt 7

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: the first attempt on the tailed pair with I/gm held (outskew_bias). The ratioed
inverter of attempt 6 drew too much crowbar current and loaded the sense nodes with about 50 fF of
gate, which broke the power row, so the threshold inverter now limits the current of its pull-up
instead. A cascoded 2/2 lvt pull-down holds the output low until the sense node falls to where its
current drops below the pull-up's limit, which is a mirror of the tail current (0.42/2 PMOS units on
a pbias line that each comparator makes from vbias). Six fixed units and binary legs of 1, 2, 4 and
8 units set the limit. The vin side carries 7 minus code units plus one centre unit, the vref side 8
plus code units. The pair is 5.4/0.6 with an 8/0.25 tail.

Before this, two other forms were tried on the same stage (quick estimate: sixteen comparators at
every code in one transient, trip point from the threshold-edge interval over the time gain,
schematic, tap 8 at tt unless named):

| Inverter | Trip point over the code (mV) | Power a comparator (uW) |
|---|---|---|
| ratioed, attempt 6 | -27.2 to +24.6, steps 3.4 to 3.6 | 119 |
| pull-down limit on vbias, 48 fixed units | -0.6 to +1.0 with 30 fF more on each sense node | 57 |
| pull-up limit, 1.5/3 lvt pull-down, 20 fixed units | -7.6 to +6.8 | 52 |
| pull-up limit, cascoded 2/2 pull-down, 12 fixed units, pair 5.4/0.6 | -17.6 to +12.5 (tt), -14.1 to +12.0 (slow_cold) | 53 |
| same, 6 fixed units, tap 1 | -50.5 to +38.9 (tt), -23.7 to +17.1 (slow_cold) | 53 |

The pull-down limit switched inside the sense node's first drop (doc/failures/threshold-pulldown-limit.md).
Twelve fixed units missed the span at slow_cold on tap 1, so six were kept.

Figures with six fixed units (trim bench, bisection, schematic; the runs were stopped after 11 and
12 of 16 codes, so the positive ends are missing):

| Corner | Tap | trip at -8 (mV) | trip at 0 (mV) | middle steps (mV) | end step (mV) |
|---|---|---|---|---|---|
| tt | 1 | -51.7 | -0.3 | 2.20 to 2.59 | 21.0 |
| tt | 8 | -91.4 | -1.3 | 2.71 to 3.25 | 44.9 |
| tt | 15 | -100 (window) | -1.8 | 3.49 to 4.25 | 30.8 |
| slow_cold | 1 | -29.9 | +0.4 | 1.56 to 1.78 | 10.7 |
| slow_cold | 8 | -96.0 | -0.8 | 4.25 to 5.05 | 33.0 |
| slow_cold | 15 | -100 (window) | -5.4 | 9.47 to 11.18 | 28.8 |

Analysis: the middle steps at tt lie between 2.2 and 4.3 mV on the three taps, and on tap 1 they sit
inside the 2.0 to 2.5 mV window, but the steps grow fast towards the code ends, where one side's limit
falls to six or seven units, and they follow the tap and the corner. At slow_cold tap 15's steps are
six times tap 1's. The switching point sits at the pull-down's threshold plus its overdrive at the
limit, about 0.64 V at slow_cold and 0.73 V at tt (trim_inverter bench), so on the upper taps the
pair has left saturation by the time its sense node gets there, and the time gain and the step then
depend on the input's common mode again, which the tail was meant to remove. Both spans pass with a
wide margin. The lock of R11 would scale the steps of all comparators together, but not their spread
between taps, so it does not close these rows on this inverter either. A switching point that stays
above the pair's saturation limit on tap 15 at every corner needs a higher plateau after the tail's
start (more sense node capacitance, at a cost in power) or a limit that rises with the tap.

Run: `signoff sim signoff/outskew.toml trim --corner tt|slow_cold --schematic`, and the quick estimate
decks (not kept), all schematic.
