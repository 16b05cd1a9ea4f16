# Slice decision time, attempt 6

Row: slice_decision_1mv (outskew_slice.toml), with decision_1mv of the converter on the same deck.

What changed: the slice follows the comparator's later netlists. The pair is 7.2/0.45 and the tail
14/0.25, drawn as two-finger halves of the pair in one common-centroid row (in, ref, ref, in) with
two-finger dummies and a four-finger half of the tail at each end. The fixed units of both
threshold inverters have no switch, so they are drawn as the input device alone, with the drain
strapped up to the output bar, and the trim complement inverters and the clkb driver moved beside
the arbiter to make room for the longer arrays. The floor plan of attempt 5 is kept. The slice is
110.9 by 40.7 um.

Figures: extracted wiring of 9.1 fF on sin and on sref, 16.2 fF on ain and 16.0 fF on aref, 395 fF
on the whole slice. At slow_cold the decision took 2.47 ns (tap 1 rising), 2.29 ns (tap 1 falling),
2.23 and 2.04 ns (tap 8) and 2.33 and 2.14 ns (tap 15), with a time gain of 7.4, 2.5 and 0.6 ps/mV
on taps 1, 8 and 15. The schematic slice decides in 1.19 ns on the same deck and corner. At
fast_hot the extracted slice decides in 3.62 ns (tap 1 rising).

Run: `signoff run signoff/outskew_slice.toml` at slow_cold and `signoff sim
signoff/outskew_slice.toml decision --corner fast_hot`, extracted slice with the bias block's
schematic; `signoff sim signoff/outskew_slice.toml decision --corner slow_cold --schematic` for the
schematic figure.

The converter's decision bench (`signoff sim signoff/outskew.toml decision --corner slow_cold`),
which now takes the drawn slice, gave the same 2.47 ns and met decision_1mv there.

Outcome: within the 4.0 ns limit on the extracted slice at both corners. signoff keeps the row open,
because the bench also holds outskew_bias, which has no layout, and it counts such a run as a
schematic run. The row closes once outskew_bias is drawn.
