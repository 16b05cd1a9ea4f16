# Linearity yield, attempt 2

Rows: linearity_yield (at least 0.9 of 30 mismatch samples with DNL and INL within 0.5 LSB after
trim, model, slow_cold).

What was built: the linearity bench of doc/model.md, ported to the third comparator's first cut
(cascoded tailed pair with clamps and stop, capacitor-ratio threshold blocks on vreset), with one
procedure a comparator, the step read from the edge times at a second code, and the decisions timed
in two conversions 1 mV beyond the bracket.

Figures (`signoff sim signoff/scratch_model.toml linearity --corner slow_cold --samples 2`, model
from schematic characterisation): within 0 and 0 on samples 1 and 2, dnl_lsb 3.47 and 6.11, inl_lsb
3.43 and 3.45. Offsets at tt up to 31.1 and 17.2 mV, steps read at tt 2.07 to 2.39 and 2.26 to 2.43
mV, trimmed trip points at slow_cold up to 38.5 and 47.8 mV from their taps, decision times at
slow_cold up to 6.39 and 6.47 ns with one comparator undecided on sample 2. CPU 360 and 371 s a
sample, 10 conversions at tt and 14 and 16 at slow_cold.

Outcome: not met, and the comparator stops it. The trim codes found at tt leave trimmed trip points
up to 48 mV from their taps at slow_cold, mostly with the code's sign, so the trim step at slow_cold
is several times the 2.1 to 2.4 mV found at tt. Some comparators settle dk 6.3 to 6.4 ns after clk
falls at slow_cold, after clk rises, so the model draws their bits at random. The comparators keep
about 9% of an input step into the next conversion (doc/failures/comparator-memory-after-a-step.md).
The row waits for the trim step to hold over the corners, for the decision row at slow_cold and for
the memory row.
