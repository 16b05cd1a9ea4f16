# Source reset moved the held node's step at clkc

With the pair's source reset in precharge, the pairs no longer start an evaluation from the level
that the last one left, and the charge that they give their gates as en rises changed. With the
1.3 fF gate neutralisers the held node stepped 6.0 mV up at clkc at tt with a follower on the tap
and 6.9 mV with a follower on each gate (schematic converter, held bench). The comparator held 4 mV
below tap 8 then decided high, its port did not move, and the bench's window ran into the next
conversion (28.6 mV in the first case, no value in the second).

Fix: the gate neutralisers are 1.95 fF (three MIM units in parallel in series with one). The step
is then -1 mV near tap 8 at tt and the judged comparators flip (held_drift-6).

The sense stage that needed this fix is not kept in the netlists (doc/attempts/memory-3.md), so the
fix is not in them either.
