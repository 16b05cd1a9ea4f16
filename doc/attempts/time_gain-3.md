# Time gain, attempt 3

Rows: time_gain (at least 5 ps/mV on taps 1, 8 and 15) and time_gain_spread (within 15 % of the
three taps' mean), every corner.

What changed: the pair is 8.6/0.9 (was 8.6/0.77), and the replica pairs in outskew_bias follow it,
so at the I/gm that the loop holds every tail carries about 14 % less current and the sense nodes
fall more slowly. The replica's tail carries a copy of the comparator's 8/0.15 tail switch, always
on, so the switch's drop is inside the loop. The cascodes are 8/0.3 (was 4/0.15), which sag less as
their sense nodes fall. The source reset of memory-3 is in every run below.

| Run at slow_cold | Tap 1 | Tap 8 | Tap 15 | Spread | Decision at 1 mV (ns) |
|---|---|---|---|---|---|
| time_gain-2's netlist with the source reset only | 6.72 | 5.10 | 4.55 | 23.2 % | 2.52 |
| pair 8.6/0.9, switch in the replica | 7.35 | 5.73 | 5.13 | 21.1 % | 2.49 |
| the same with 8/0.3 cascodes | 7.58 | 5.87 | 5.23 | 21.7 % | 2.52 |

(ps/mV, `signoff sim signoff/scratch_s4.toml decision --corner slow_cold`, schematic slices.)

At fast_hot, with the stop ramp's mirror at 18.4/0.5 (doc/failures/stop-past-clk-at-fast-hot.md)
and followers on both gates in the source reset, the bench read 15.49, 13.98 and 12.52 ps/mV,
10.7 % of spread, a decision at 2.20 ns and stop 2.10 ns after it. tt was not run on the final
netlist (7.2 ps/mV on tap 15 in time_gain-2, at 14 % more current).

The row on tap 15 at slow_cold is met. The spread row, met at 14.3 % in time_gain-2, is now missed:
that figure was read through the comparator's memory, which lowered tap 1's gain by about 10 %
(doc/failures/time-gain-read-through-memory.md). The spread is tap 1's current, which loses about
16 % against tap 15 on its 75 mV of tail headroom at slow_cold, and its time gain goes roughly as
I^-1.5 (doc/failures/tap1-tail-time-gain-spread.md). The replica switch did not move it, so the
remaining difference is the tail's own drain dependence, which a wider or longer tail does not cure.

Next: a tail whose current does not rise with its drain voltage on the upper taps, for example a
cascode on the tail biased so that it only takes voltage above tap 4's source level, with the gains
read at every corner on the history-free comparator.

Not kept in the netlists: this attempt made held_drift worse at tt (4.53 mV against 2.23) and, by
estimate, power higher, and was read at one or two corners only, so the converter keeps the sense
stage of held_drift-5 and memory-2 until the tail's drain is held in precharge as well.
