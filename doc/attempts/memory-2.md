# Comparator memory, attempt 2

Row: memory (own row, at most 0.25 mV, taps 1 and 15, every corner).

What changed: din and dref are joined in precharge by a 0.42/0.15 NMOS on enb, the sense enable is
the faster NAND of held_drift-5, the gate neutralisers are 1.3 fF, and the reset depth follows the
tail current (time_gain-2).

| Run | tap 1 | tap 15 |
|---|---|---|
| memory bench, frozen netlists, tt | 0.30 | 0.50 |
| memory bench, din and dref joined and the faster enable, tt | 0.75 | 0.66 |
| memory bench, all changes of this attempt, tt | 0.67 | 0.67 |
| edge-time copy of the bench, all changes, tt | 0.85 | 0.83 |

(mV, schematic comparator, `signoff sim signoff/scratch_s3.toml memory --corner tt`. The edge-time
copy holds each tap at its trip point after a conversion at each end of the window, three times
over, and divides the difference of the sense-edge time differences by the decision bench's time
gain, so it reads the memory without the bisection's 0.016 mV steps.)

What limits it: the pair's source and drains float in precharge at the level of the last
evaluation, 44 mV apart on tap 1 and 29 mV apart on tap 15 between the two histories, and their move
to the working level after en reaches vin through its 1 kOhm while vref sits on the tap's decoupling
(doc/failures/floating-cluster-memory.md). din and dref now agree to 0.01 mV, and the X nodes to
0.3 mV, so neither carries the history. The faster enable moved the source's move closer to the
release of the sense nodes, which is why the figure rose.

Next: set the floating node in precharge from the slice's own tap rather than from the last
decision, or move the tail switch below the tail device so that the tail's drain stays on that node
and the node moves less after en. Slow_cold and fast_hot were not run in this attempt.
