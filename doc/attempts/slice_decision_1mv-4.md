# Slice decision time, attempt 4

Row: slice_decision_1mv (outskew_slice.toml), with decision_1mv of the converter on the same deck.

What changed: first drawing of the revised comparator, with the tailed sense stage, threshold
inverters of full-strength unit legs and the arbiter block. Each inverter half is an array of
identical unit stacks with horizontal gates, whose input line carried a met1 strap over the whole
array. Three row pairs from the bottom up: sense pair and neutralisation, inverter arrays with the
clkc switches, precharge devices and arbiter input buffers (N row below, P row above a 22-track
channel), arbiter. The slice was 110.9 by 44.7 um.

Figures: extracted wiring of 18.0 fF on sin and on sref, 15.1 fF on ain and 14.9 fF on aref. At
slow_cold the decision took 4.61 ns (tap 1 rising), 4.45 ns (tap 1 falling), 3.75 and 3.58 ns
(tap 8) and 3.46 and 3.29 ns (tap 15). The schematic slice decides in 2.32 ns on the same deck
and corner (`signoff sim signoff/outskew_slice.toml decision --corner slow_cold --schematic`).

Diagnosis on the same extracted netlist, one transient at tap 1 with the input on the trip point
(decks not committed): sin fell through half the supply 1.43 ns after the schematic's. With every
wiring capacitor removed it fell 0.18 ns after the schematic's, and with only those on sin and sref
removed 0.29 ns after. Removing those on din, dref and tail changed nothing. Each femtofarad on a
sense node therefore costs about 65 ps at slow_cold, where each side of the pair carries about 10 uA.

Run: `signoff run signoff/outskew_slice.toml`, extracted slice with the bias block's schematic,
slow_cold, and ngspice on copies of its deck.

Outcome: missed. The strap and the two sense-node columns across the channel carried most of the
wiring (doc/failures/slice-sense-node-channel.md).
