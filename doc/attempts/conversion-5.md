# Ramp conversion, attempt 5

Rows: conversion_tt, monotonic and transition_offset.

What changed: nothing in the circuit. The ramp runs at reltol 1e-4 in place of the default, with
the KLU solver and the 0.1 ns step limit as before. A replay of comparator 8's ramp steps at tt had
shown that at the default reltol the arbiter's input buffers brought threshold edges 17 to 45 ps
apart to within 2 to 6 ps of each other at the latch, and that the comparator then flipped below
its tap (doc/attempts/conversion-4.md, doc/failures/arbiter-edges-reltol.md).

Figures (schematic, `signoff sim signoff/outskew.toml ramp --corner CORNER` on main's netlists with
this deck, one thread each beside other runs):

| Corner | Reversals | Missing codes | Transition offset (mV) | Mean input current (uA) | CPU (min) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 3 | 0.235 | 66 |
| slow_cold | 0 | 0 | 7 | 0.250 | 78 |
| fast_hot | 0 | 0 | 7 | 0.215 | 79 |

At the default reltol (with KLU) the same netlists gave 3, 5 and 0 reversals and transition offsets
of 5, 5 and 9 mV (the clean-clone .ci/run of the same day). The capture, clock-stop, range and encoder checks
read 0 at every corner in both.

Outcome: conversion_tt, monotonic and transition_offset are met on the schematic converter. The
reversals of attempts 1 to 4 on this comparator came from the integration error, not the circuit.
The held node still falls while the comparators evaluate (held_drift), which is what sets the
transition offsets of 3 to 7 mV. The ramp now costs about 1.8 times the CPU of the default reltol.
