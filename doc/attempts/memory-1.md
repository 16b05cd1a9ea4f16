# Comparator memory, attempt 1

Row: memory (own row, at most 0.25 mV between the trip point after a conversion at the top of the
window and after one at the bottom, taps 1 and 15, every corner).

What changed: the first measurement on the third comparator, in one transient with the inputs moved
in a paused run (bench/memory.sp).

| State of the sense stage | tt | slow_cold | fast_hot |
|---|---|---|---|
| switch under the pair only, drains joined on clkcb | 0.45 | 2.72 | 1.03 |
| the same with the pair's source set to its drains in precharge | 0.22 | not run | not run |
| switches under the pair and on its drains, drains joined on enb, release after 0.3 ns | 0.50 | 0.70 | 0.28 |

(mV, schematic comparator, `signoff sim signoff/outskew.toml memory --corner CORNER`. The state just
before the threshold blocks' lvt inverters read 0.06 and 0.17 mV at slow_cold and fast_hot.)

The third row's tt figure is tap 15's; tap 1 reads 0.30 mV. A single comparator on tap 8 in a
scratch deck read 0.02 to 0.09 mV at the three corners with the same netlist, so the history that
stays is larger near the window's ends. The second row floats the pair's source to its drains in
precharge, which removes the source's history but kicked the converter's held node by 30 mV as the
source fell at clkc.

Next: find which node carries tap 15's history (the joined drains' level, the cascodes' subthreshold
recharge of din and dref, or X's reset through the 1/0.15 PMOS) with the trip point read after each
history in the scratch deck.
