# Slice decision time, attempt 2

Row: slice_decision_1mv.

What changed: the floor plan was reordered into five row pairs: N banks, sense pair, sense node
pair (switches, precharge, inverter input devices, correction devices), latches, P banks. The sense
nodes stay inside one channel and the inverter outputs reach only the latch channel.

Figures: wiring of 13.0 fF on sin, 12.8 fF on sref, 12.6 fF on ain and 15.8 fF on aref. Tap 8
rose in 4.36 ns, tap 15 rose in 4.64 ns and fell in 3.15 ns; tap 1 both ways and tap 8 falling did
not decide inside the window.

Run: `signoff run signoff/outskew_slice.toml`, extracted, slow_cold.
