# Ramp conversion, attempt 2

Rows: conversion_tt and monotonic.

What changed: two plain inverters on each side between the threshold inverters and the arbiter
(0.84/0.42 then 1.68/0.84), so that the arbiter compares edges of a few tens of picoseconds.

Figures: a converter deck over 0.980 to 1.030 V at tt. Comparator 15 became orderly, with one flip
at its trip point where the two buffered edges were 1 ps apart. Comparator 14 became erratic
instead, deciding 1 at 16 mV below its tap and 0 at 7 mV below it. The same deck with the first
comparator kept comparator 14 clean and comparator 15 erratic.

Run: converter diagnostic deck (not committed) with `signoff sim` at tt, schematic.

Analysis: sharper edges did not remove the disorder, they moved it. Every comparator rides on the
shared held node, which all fifteen kick during the first nanosecond of evaluation, so the race in
one comparator near its trip point changes the input of its neighbours. The buffers were taken out
again. A third deck, with the first comparator and a 3 pF hold capacitor in place of
1.5 pF, halved comparator 14's offset (its trip point moved from 7 to 3 mV below its tap) but left
comparator 15 flipping over about 6 mV, so the kick's size alone does not explain the disorder. The
next attempt looks at comparator 15's neighbourhood (its segment ends on refp, and all fourteen
others have decided high when it races), at a longer integration that raises the 2.3 ps/mV time
gain, and at kick neutralisation matched in time as well as in charge.
