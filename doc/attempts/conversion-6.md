# Ramp conversion, attempt 6

Rows: conversion_tt, monotonic and transition_offset.

What changed: the third comparator (cascoded pair with clamps, switches under the pair and on its
drains, capacitor-ratio threshold blocks, stop from the tail current) in the converter, and the ramp
in quarter-LSB (4 mV) steps at the solver's default tolerance, which the third comparator's time
gain of 8 to 13 ps/mV at tt and fast_hot was meant to allow.

Figures (schematic slices, `signoff sim signoff/outskew.toml ramp --corner CORNER`, the frozen
netlists of this revision, one thread each beside other runs):

| Corner | Reversals | Missing codes | Transition offset (mV) | Mean input current (uA) | CPU (min) |
|---|---|---|---|---|---|
| tt | 1 | 0 | 6 | 0.41 | 18 |
| slow_cold | 0 | 0 | 6 | 0.44 | 18 |
| fast_hot | 0 | 0 | 10 | 0.37 | 18 |

An earlier state of the same revision (before the sense stage's sizing round and the delayed release
of the sense nodes) converted at tt with no reversal and 10 mV of transition offset.

The reversal at tt is comparator 9: it read high at 0.912 V, 4 mV below its tap, low at 0.916 V and
high again at 0.920 V. Its neighbours' transitions lie within 2 mV of their taps, so the comparator
did not decide by its input there. Two causes are open and neither was isolated in this revision:
the held node still moves by 2 to 4 mV while the comparators integrate (held_drift), which is as
large as the step, and the ramp's default tolerance, at which the trim bench found one trip point
moving by up to 0.7 mV between repeated searches (doc/failures/trim-one-transient-reltol.md).

The transition offset at fast_hot is the sum of the held node's net shift during evaluation (the
neutralisers on enb were sized at tt) and the comparators' own offset at code 0 (0.8 mV on tap 1 at
fast_hot in the memory bench).

Next: the held node first (held_drift-4), then the ramp at reltol 3e-4, at about 1.3 times the CPU.
