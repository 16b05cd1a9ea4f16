# Linearity yield, attempt 1

Rows: linearity_yield (at least 0.9 of 30 mismatch samples with DNL and INL within 0.5 LSB after
trim, model, slow_cold).

What was built: the linearity bench as described in doc/model.md, on the comparator of
doc/attempts/trim-7.md. Each sample finds its trim codes at tt, characterises the fifteen
comparators at slow_cold with the same mismatch and runs the model with an ideal sampler. The first
whole run of the bench stopped on five samples whose trip points lay outside the search windows at
slow_cold, so the windows were widened (64 mV about each tap, 50 mV a code for a second code), and
the search at a second code at slow_cold, which does not move the model's transitions at the codes
applied, was left out.

Figures (whole `signoff run signoff/outskew.toml` in a clean-clone `.ci/run` on commit 2a8c3f6, 30
samples, model from schematic characterisation):

| Figure | Value |
|---|---|
| linearity_yield | 0.1 (samples 2, 15 and 16 within) |
| DNL, lowest to highest sample | 0.34 to 4.06 LSB, median 0.82 |
| INL, lowest to highest sample | 0.35 to 4.41 LSB |
| largest trimmed trip point from its tap, median over samples | 14.0 mV (largest 31.6 mV) |
| samples with a comparator that did not decide 1 mV within the cycle | 7 |

Outcome: not met. The codes that cancel each offset at tt leave trimmed trip points a median 14 mV
from their taps at slow_cold, because both the trim step and the trip point at the centre code move
with the corner (doc/failures/trim-codes-at-slow-cold.md). Trim that holds over the corners is the
open point of the trim rows, and the lock of the design review's finding R11 (a replica slice that
sets the step against one LSB of the ladder) is the next attempt there. The comparators that do not
decide at 1 mV are the memory of doc/failures/comparator-memory-at-slow-cold.md and
comparator-memory-in-continuous-probes.md.
