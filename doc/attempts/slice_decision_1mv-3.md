# Slice decision time, attempt 3

Row: slice_decision_1mv.

What changed: the arbiter and hold latch pull-downs and the two correction chains are drawn as
series stacks on one diffusion, which takes their inner nodes out of the channels, and the trim
complement inverters moved beside the banks. The latch channel fell from 19 tracks to 7 and the
sense node channel from 18 to 14. The slice is 110.9 by 79.1 um.

Figures: wiring of 11.3 fF on sin, 11.0 fF on sref, 10.6 fF on ain, 13.4 fF on aref and 7.6 fF on
qin. Tap 15 rose in 4.61 ns and fell in 2.80 ns, tap 8 fell in 3.76 ns; tap 1 both ways and tap 8
rising did not decide inside the window.

Diagnosis on the same extracted netlist (decks not committed): with every wiring capacitor removed
the slice decides in 2.99 ns (tap 1 rising), so the drawn devices cost about 0.35 ns over the
schematic. With only the capacitors on sin, sref, ain and aref removed it decides in 4.21 ns, still
at tap 1. With only those on qin, qref, hold and holdb removed, taps 1 and 8 still miss the window.

Run: `signoff run signoff/outskew_slice.toml`, extracted, slow_cold, and ngspice on copies of its
deck with capacitors taken out.

Outcome: the row stays pending. The threshold inverters switch through banks of 0.42/8 and 0.42/16
units, so a few femtofarads on their inputs and outputs cost nanoseconds at slow_cold (attempt 3 of
the conversion records the same sensitivity on the schematic). The layout cannot bring the wiring
under about 10 fF on these nets with both rows of the inverter reaching one channel. The revised
comparator, with full-strength legs in the threshold inverters, is the next attempt on this row.
