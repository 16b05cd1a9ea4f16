# Tail switch below the tail brought the memory back

With the switch moved below the tail, the source no longer dipped as en rose and the held node
was flat within 0.8 mV from 0.5 ns after clkc (schematic converter at tt, held node near tap 8).
But the tail's drain then sat on the pair's source through precharge, and the tail kept charging
its own floating source from it. After a conversion at the top of the window the source stayed
high for the first part of precharge, so the tail's source charged higher and gave that back to
the pair's source after the input fell. Tap 1 kept 0.46 mV of its last decision at tt, and 0.74 mV
with the tail's source reset to the same level as the pair's, which adds the tail's gate
capacitance to the reset node (edge-time copy of the memory bench).

Fix: the switch stays above the tail. The source's dip at en, and the held node's recovery from it,
remain (held_drift-6).

The sense stage that needed this fix is not kept in the netlists (doc/attempts/memory-3.md), so the
fix is not in them either.
