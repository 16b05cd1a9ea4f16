# Pair source floating in precharge

With the sense stage switched off by one switch between the pair and its tail, the pair kept
conducting in precharge from the cascodes, and its common source rose to a threshold below the
input. At clkc the tail pulled it back down by about 0.24 V, and the pair's gates took the charge of
forming their channels: the converter's held node fell 79 mV at tt as clkc rose (schematic, scratch
copy of the ramp deck), against the 2 mV that held_drift allows.

Fix: a second switch on en between each pair drain and its cascode, so that in precharge the pair is
cut off at both ends and its source and drains float together near their working level.
