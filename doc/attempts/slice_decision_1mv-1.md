# Slice decision time, attempt 1

Row: slice_decision_1mv (outskew_slice.toml), with decision_1mv of the converter on the same deck.

What changed: first drawn slice. Six row pairs from the bottom up: sense pair, precharge and
correction P devices, latches, N banks, inverter input devices, P banks. The sense nodes and the
inverter outputs ran on met3 trunks across four row pairs.

Figures: extracted wiring of 19.0 fF on sin, 18.4 fF on sref, 16.1 fF on ain and 18.3 fF on aref.
Tap 8 rose in 4.45 ns and tap 15 fell in 3.27 ns at slow_cold; tap 1 both ways and taps 8 (fall)
and 15 (rise) did not decide inside the bench's window, so the row had no value. The schematic
slice decides in 2.64 ns on the same deck and corner.

Run: `signoff run signoff/outskew_slice.toml`, extracted, slow_cold.
