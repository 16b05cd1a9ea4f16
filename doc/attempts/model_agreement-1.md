# Model agreement, attempt 1

Rows: model_agreement (largest gap between the model's and the transistor converter's code
transitions, at most 0.25 LSB, every corner).

What was built: the agreement bench of doc/model.md. The comparators are characterised at the
corner at the trim codes found at tt, the sampler's gain, offset and memory are read from the
transistor converter's held node, and the converter's fifteen transitions are bracketed to 2 mV and
compared with the model's.

Figures (whole `signoff run signoff/outskew.toml` in a clean-clone `.ci/run` on commit 2a8c3f6,
model against the schematic converter): 0.77 LSB at tt, 2.25 LSB at slow_cold and 0.57 LSB at
fast_hot. Earlier single runs gave 0.80, 1.96 and 0.58 LSB. With the step search left out and the
sampler settled for 3 periods in place of 5 (`signoff sim signoff/outskew.toml agreement`, all three
corners) the bench gave 0.79, 1.92 and 0.57 LSB, in 1124, 1472 and 1496 s of CPU.

Outcome: not met. The model's transitions lie above the converter's, by 2.5 to 12.8 mV at tt and
up to 36 mV (2.25 LSB) at slow_cold, and more at the top of the window. The held node rises about 20 mV above
the input just after clk falls and then falls by 40 to 50 mV within 3 ns while the comparators
integrate (doc/failures/held-node-drift-in-model.md), and the model reduces it to one value. The
averaging window is a choice that moves error_lsb, so the row waits for the held node to stay flat
until the comparators decide (row held_drift, doc/attempts/held_drift-1.md to held_drift-3.md),
after which one held value can describe it.
