# Held-node drift, attempt 6

Row: held_drift (own row, at most 2.0 mV).

What changed: the pair's source is reset in precharge to the level of a follower on the tap
(memory-3), the pair is 8.6/0.9 and the cascodes 8/0.3 (time_gain-3), and the gate
neutralisers are 1.95 fF.

| Run (held node near tap 8 at tt) | step at clkc | drift from 0.5 ns after clkc |
|---|---|---|
| followers on both gates, tail switch above the tail, 1.3 fF neutralisers | +11 | 2.3 |
| followers on both gates, tail switch below the tail, 2.6 fF neutralisers | +6 | 0.6 |
| the same with the tail's source reset as well | +5 | 0.8 |
| followers on both gates, tail switch above the tail, 2.6 fF neutralisers | -3.3 | 4.1 |

(mV, schematic converter, `signoff sim signoff/scratch_s4.toml heldwave --corner tt --schematic`, a
scratch deck that runs the held bench's converter once with the input about tap 8 and writes the
held node and the sense stages of taps 3, 8 and 13.)

The held bench itself:

| Corner | held_drift_mv | held_kick_mv | held_window_ns |
|---|---|---|---|
| tt | 4.53 | 3.06 | 2.52 |
| slow_cold | not run | | |
| fast_hot | not run | | |

(`signoff sim signoff/scratch_s4.toml held --corner tt`, schematic converter, with followers on both
gates in the source reset and the stop ramp's mirror still at 16/0.5. The final netlist, with the
follower on the tap alone and the 18.4/0.5 mirror, was not run on this bench. With 1.3 fF neutralisers the same netlist stepped the held
node 6.9 mV up at clkc, the comparator 4 mV below tap 8 decided high and the run was void.)

The drift is worse than held_drift-5's 2.23 mV at tt. The judged comparators now flip, and the
held node rises by 4.4 mV between 0.5 ns and 2 ns after clkc, which is the source's recovery from
its dip at en.

What limits it: with the switch above the tail, the tail's drain sits at ground through precharge
and takes the pair's source 40 to 80 mV down as en rises. The source recovers with a time constant
near 0.2 ns and the held node follows it through the pairs' gate capacitance, inside the window
that starts 0.5 ns after clkc. The gate neutralisers set the net step, not that recovery, and a
larger one deepens the dip and the recovery with it. With the switch below the tail the held node
was flat, but the tail's drain on the reset node brought the memory back
(doc/failures/tail-switch-below-tail-memory.md).

Next: keep the switch above the tail and hold the tail's drain near its working level in precharge
without a current through the tail, then read the memory bench as well as this one.

Not kept in the netlists: this attempt made held_drift worse at tt (4.53 mV against 2.23) and, by
estimate, power higher, and was read at one or two corners only, so the converter keeps the sense
stage of held_drift-5 and memory-2 until the tail's drain is held in precharge as well.
