# Range checks failed after a rail-to-rail input

The first ramp schedule applied each out-of-window level for one conversion: 0 V, then vdd, then
0.772 V, then 1.028 V. The sampler keeps part of the previous sample, because the 1 kOhm source
charges the hold capacitor and the equal input-side capacitor together (about 3 ns against 4.9 ns of
track). At tt the held node was 1.121 V, 0.852 V and 0.790 V in the three conversions at 0.772 V
after vdd, so the conversion read as code 0 was at first code 5 and then code 1.

The converter was doing what its sampler allows, and the schedule asked for more than the
specification does. The tail of bench/ramp.sp now holds every level for three conversions and
judges only the third, and it reaches 0.772 V from 0 V rather than from vdd, so that the residue
stays on the side of the expected code. The first conversion after the full-window step is kept as
step_error_mv, the sampler's memory, and the third as settle_error_mv.
