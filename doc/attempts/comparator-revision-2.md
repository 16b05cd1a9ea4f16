# Comparator revision, attempt 2

Rows: conversion_tt, monotonic, transition_offset, trim_step_min, trim_step_max, and the own rows of
the revision (decision at every corner, bias start-up, phase margin and kick, held-node drift,
arbiter preference and memory).

What changed against attempt 1: the tailed pair, outskew_bias and the arbiter block stay, and the
ratioed threshold inverter that broke the power row is replaced by one whose pull-up current is
limited by a mirror of the tail current (doc/attempts/trim-7.md, R16 in doc/design_review.rst). The
pair went to 5.4/0.6 with an 8/0.25 tail, which halves the tail current and lengthens the
integration, because the light inverter left too little time gain at slow_cold with the 7.2/0.45
pair. The replica in outskew_bias follows the pair, and vbias carries 27 pF. The slice was drawn
again for these netlists (110.9 by 41.9 um, DRC zero in KLayout and Magic, LVS match).

Figures (schematic unless named, `signoff sim` or the whole `signoff run signoff/outskew.toml`):

| Figure | Value |
|---|---|
| comparator power at tt (one comparator with its bias, probe deck) | 49.9 uW, against 119 uW with the ratioed inverter |
| decision at 1 mV, slow_cold | 1.71 ns schematic, 3.66 ns on the extracted slice |
| decision at 1 mV, fast_hot | 3.32 ns schematic; the extracted slice did not decide within the bench's window |
| time gain at slow_cold | 7.1, 3.4 and 2.2 ps/mV on taps 1, 8 and 15 |
| time gain at fast_hot | 24.1, 19.9 and 16.2 ps/mV on taps 1, 8 and 15 |
| offset sigma at 1.62 V, 30 samples | 5.01 mV at tt, 6.68 mV at slow_cold (27 samples read while the run went on), 4.57 mV at fast_hot |
| kickback | 3.07, 2.97 and 2.74 mV peak, at most 0.36 mV at the next sample, over the three corners |
| converter power at tt (power bench, with the encoder's cells) | 1.10 mW |
| decision at 1 mV, tt | 1.95 ns schematic |
| ramp at tt, slow_cold, fast_hot (encoder in the run) | 4, 5 and 0 reversals, no missing code, transitions within 5, 9 and 7 mV of their taps |
| trim | middle steps of 2.2 to 4.3 mV at tt on the three taps, up to 11 mV on tap 15 at slow_cold (trim-7) |

Outcome: the power figure is back within the budget, but offset_sigma misses at 1.62 V. One code
moves each inverter's switching point by about 5 mV near the centre (trim_inverter bench, tt) and the
comparator's trip point by about 2.7 mV on tap 8, so each side's switching point refers to the input
at about a quarter, as the ratioed inverter's did. The switching point now also follows the limit
current, and by estimate (not a run) the limit units' current mismatch through the pull-down's
overdrive adds about as much as the pair's 2.6 mV, which is where the sigma goes. The limit also sets
the inverter's rising edge, about 10 uA into the arbiter's input, and the extracted slice's 7 fF on
each output doubles the decision time, so the extracted slice misses the decision at fast_hot.

Next attempt: larger limit units at a higher overdrive (for example 0.42/4 at the same current),
which halves the current mismatch and moves the switching point up out of the pair's triode region on
the upper taps, and a local sharpening stage beside each inverter so that the arbiter's wire is not
charged by the limit.

Run: `signoff run signoff/outskew.toml` on the revision (schematic slice in the converter) and
`signoff run signoff/outskew_slice.toml` for the drawn slice.
