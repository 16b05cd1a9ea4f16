# Slice decision time, attempt 5

Row: slice_decision_1mv (outskew_slice.toml), with decision_1mv of the converter on the same deck.

What changed: the N and P inverter rows sit back to back, with the pair, its tail and the
neutralisation devices in the row below the N arrays. The clkc switch and precharge drains take the
input strap of their array directly, and the two straps join over the rails on one met2 jog, so
the sense nodes enter no channel. The strap covers the trimmed legs only, the leg node bars are on
li, and channel tracks share a level where their spans leave room. The slice is 110.9 by 39.2 um.

Figures: extracted wiring of 8.5 fF on sin and on sref, 14.8 fF on ain and 14.4 fF on aref, 384 fF
on the whole slice. At slow_cold the decision took 3.70 ns (tap 1 rising), 3.56 ns (tap 1
falling), 3.03 and 2.89 ns (tap 8) and 2.80 and 2.65 ns (tap 15). The time gain at 1 mV was 21.7,
11.9 and 8.4 ps/mV on taps 1, 8 and 15.

Run: `signoff run signoff/outskew_slice.toml`, extracted slice with the bias block's schematic,
slow_cold.

Outcome: within the 4.0 ns limit on the extracted slice. signoff keeps the row open, because the
bench also holds outskew_bias, which has no layout, and it counts such a run as a schematic run.
The row closes once outskew_bias is drawn.
