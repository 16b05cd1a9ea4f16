# Trip point follows the last decision

The memory bench moves the trip point of taps 1 and 15 by 0.45, 2.7 and 1.0 mV at tt, slow_cold and
fast_hot between a probe after a conversion at the top of the window and one after the bottom,
against 0.25 mV (schematic, with the drain equaliser below).

One path was found and closed. In precharge the cascodes recharge the pair's drains only in
subthreshold, so a drain that the last decision pulled to its working level would still sit below
its partner at the next clkc edge. An NMOS on clkcb now ties the two drains together in precharge.
Before it, and before the wider tail and the moved neutralisation, the bench read 0.72 mV at tt and
2.2 mV at slow_cold, so the equaliser is not the main term.

Not fixed yet. The remaining paths to look at are the pair's common source, which floats in
precharge and starts each evaluation from a level that the last input and decision set, and the
X nodes, which the 0.42/0.15 reset switch must bring back to vreset after a sense node has fallen
to the clamp level.
