# Ramp conversion, attempt 1

Rows: conversion_tt and monotonic (transition_offset alongside).

What changed: the ramp's step limit, from 0.2 ns to 0.1 ns (see doc/failures/ramp-step-size.md),
with the comparator as designed (lvt pair under drain switches, opposite-phase dummies, starved
threshold inverters, NAND arbiter and hold latch).

Figures: at tt the reversals fell from 22 to 2, bubbles from 12 to 0, and the codes are clean from
code 0 to about code 9. The two reversals sit where comparator 15 (and at slow_cold comparators 12
and 14) flips back and forth over about 8 mV below its trip point. slow_cold and fast_hot show two
and one reversal.

Run: ramp bench with `signoff sim` at tt and the whole `signoff run signoff/outskew.toml`, schematic.

Analysis: a converter deck that saved comparator 15's nodes over the same ramp showed the sense
stage and threshold inverters in order: the vin-side inverter output rises 2.3 ps earlier for every
millivolt more input, smoothly through the trip point. The arbiter did not follow them. With the
reference side first by 6.7 ps it chose vin, and with vin first by 7.7 to 14.6 ps it chose the
reference, each time against its previous decision. The edges it compares take about 0.5 ns, so a
preference of about 15 ps in the arbiter, which moves with its own and its neighbours' state,
stands for about 7 mV at the input.
