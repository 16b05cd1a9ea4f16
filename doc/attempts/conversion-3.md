# Ramp conversion, attempt 3

Rows: conversion_tt and monotonic (transition_offset alongside).

What changed: a 2/1 MOS load on each sense node, which slows the discharge and raises the time
difference that a millivolt at the input makes between the two threshold-inverter edges, and a
hold latch that the arbiter reaches only through two equal inverters (a NOR latch behind them), so
the arbiter's outputs carry the same load whatever decision is stored.

Figures: the converter deck over 0.980 to 1.030 V at tt, which had shown comparator 15 flipping
over about 6 mV with the first comparator, switched comparators 14 and 15 once each, at 7 and 5 mV
below their taps. The hold-latch change alone (same deck, no sense node load) still left one flip
of comparator 15. A whole `signoff run` with this comparator, stopped before its ramps finished,
gave decision_1mv of 4.14 ns at slow_cold, over the 4.0 ns limit that the first comparator meets
with 2.65 ns, and kickback of 2.57 mV peak and 0.19 mV residual.

Run: converter diagnostic decks (not committed) with `signoff sim` at tt, schematic, and the
decision and kickback benches of the stopped whole run.

Outcome: taken back, since it trades a met binding row for an unmet one. The time gain it adds is
the lever that cleared the reversals, so the next attempt sizes the sense node load between none and
2/1 against the 4.0 ns decision limit at slow_cold, keeps the NOR hold latch, and reruns the ramp at
all three corners.
