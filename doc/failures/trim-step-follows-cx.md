# Trim step followed C_X over the corners

With the trim units switched between X and a floating node (doc/attempts/trim-8.md), the trim bench
on the frozen sense stage gave steps of 1.85 to 2.17 mV at tt on taps 1 and 8, 1.6 to 4.7 mV at
slow_cold and 1.6 to 1.7 mV at fast_hot (schematic). We measured the terms one by one on tap 8 with
bench/dev/edges.sp, which reads both threshold edges and both X crossings of the inverter's
switching point at codes -8, -4, 0, 4 and 7 and at 0 and plus or minus 1 mV, each from its own
operating point, and takes the step as the shift of the edge interval a code over the time gain.

| Corner | I_D/gm at the crossing (mV) | a = dX/dS | step at X's crossing (mV) | step at the inverter output (mV) |
|---|---|---|---|---|
| slow_cold | 82.6 | 0.570 | 2.49 | 2.90 |
| tt | 79.5 | 0.536 | 2.01 | 2.02 |
| fast_hot | 77.1 | 0.500 | 1.62 | 1.70 |

I_D/gm moves by 7 % over the corners. Most of the spread is already at X's crossing, where a falls
from 0.570 to 0.500: the lvt inverter's gate is about 14 fF of C_X at slow_cold and 32 fF at
fast_hot, against about 100 fF of MIM. Both terms of the step, 1/C_X and a^2/C_S,eff, fall with it.
The inverter's own delay adds 16 % at slow_cold, where the output crosses mid-rail only as S reaches
its clamp, and under 5 % elsewhere. With vreset forced to vm plus 0.2 to 0.4 V in a scratch deck that
was not kept, the step at X's crossing grew with the depth at both corners, which rules out a fixed
part of S's fall as the cause.

Fix: the units now move between the coupling capacitor and the load, so C_X does not change with
the code (doc/attempts/trim-9.md).
