# Decisions after ready, attempt 1

Row: decisions_after_ready (own row of signoff/outskew_bias.toml, no wrong or undecided decision of
slice 8 in the 20 captures from the one whose code comes out as ready rises).

What changed: the drawn bias's start-up detector became a regular NMOS and nbias was shielded by vss
(doc/failures/bias-startup-coupled-nbias.md), and the bench's input swing was raised from 16 to
48 mV either side of tap 8 at the source, about 18 mV at the held node.

Figure: 0, 3 and 0 wrong of 20 at tt, slow_cold and fast_hot with the extracted bias, which settles
in 208, 383 and 141 ns (`signoff run signoff/outskew_bias.toml` on these netlists). On the previous
drawn bias, slow_cold gave one output at every capture.

What limits it: not the bias. In the same deck with the schematic bias, settled 264 ns after the
ramp, slice 8 also misses 3 of 20 at slow_cold, and so it does in a copy of the deck with slices 7
and 9 whole beside it (scratch runs with the kit's slow_cold models, schematic). At each miss the
comparator keeps its last output for one sample, and in some cases then gives the previous sample's
side for a few samples, one behind an alternating input, until it misses again. With 7 mV either side of the tap
it missed 7 of 20. The converter's own benches step their input slowly, where such a lag does not
show. Next: read the sense nodes, X and the arbiter of slice 8 through a missed sample at
slow_cold.
