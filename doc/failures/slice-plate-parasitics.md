# Plate and wiring capacitance on the drawn sense and X nodes

With the slice and bias extracted in the converter, the ramp missed 12 codes at tt and 15 at
slow_cold and fast_hot (comparators 1 to 6 always high, 7 to 15 low until the window's top), and
the slice's own decision bench did not finish. The extracted slice carried 99 fF on each X node
and 56 fF on each sense node besides the MIM cells: 42 fF from X to vss and 28 fF from the sense
node to vss. The coupling unit's second cell was written `xccx cmid x`, and a cell's first terminal
is its top plate, so every coupling unit put its met3 bottom plate on X. With C_X about doubled, a
halved and the sense node had to fall about 1 V before X reached the inverter's switching point,
below the clamp. vreset, a 1 MOhm divider with 1.7 pF, also moved by 50 to 120 mV with the clkc
and stop buses that ran beside it through every slice.

## Fix

The netlist now writes the coupling unit as `xccs sense cmid` and `xccx x cmid`, and the drawing
follows it.

- Both cells of a coupling unit sit on cmid plates. The sense cells and the X cells take rows of
  their own, so each row carries one strapped net and its exit to the bus runs only past the
  leading dummy. Mixed rows had put the sense exit under the X cells for their whole length, which
  gave 16 to 19 fF from X to the sense node.
- The leading dummies are on vss and joined by a narrow met3 strip down the first column, and the
  closing dummies reach vss lines beyond the arrays. A vss strap from each row to a bus on the
  centre line would have run beside every exit.
- X's bus is the one nearest its array, beside fmid's, and the sense bus sits beside cmid's. vin
  and vbias no longer run next to X.
- vreset moved to the centre of the vref side, between the arrays' buses, so its channel track
  spans only the two reset switches. That track and vcas's track in the sense stage's channel each
  have a vss track on either side, and the vcas port line sits beside vss instead of stop.

No vreset decoupling was added in the slice, because the slice netlist has no device for it.

## Extracted figures

From `signoff extract signoff/outskew_slice.toml` (build/extracted/outskew_slice.spice), the slice
alone, in fF. The middle-node column is the met4 strap over the plate of the node's own units,
which lies in parallel with their MIM cells.

| Node | To vss | To its units' middle nodes | To other nets | Total | Largest other nets |
|---|---|---|---|---|---|
| X, vin side | 11.8 | 22.4 | 15.0 | 49.2 | ain 3.2, sin 2.2, vin 1.7 |
| X, vref side | 11.6 | 22.4 | 13.1 | 47.2 | aref 2.9, sref 2.2, trim3 1.1, clkc 1.0 |
| sin | 7.8 | 13.2 | 14.8 | 35.8 | t0s 2.2, X 2.2, din 1.4, vbias 1.3 |
| sref | 8.7 | 13.2 | 13.8 | 35.7 | X 2.2, t0s 2.2, dref 1.5, vdd 1.4 |
| vreset | 7.1 | | 15.3 | 22.4 | cens 3.0, t3s 2.8, tap_lo 2.1, sref 1.1, clkc 0.9 |
| vcas | 29.0 | | 8.7 | 37.7 | stop 3.1, sref 1.2, sin 1.1 |
| vbias | 10.9 | | 27.8 | 38.7 | tailtop 7.5, vin 5.7, cens 3.1, t3s 2.8 |

Before the fix vreset carried 3.4 fF to clkc and 5.9 fF to stop, and vcas 15.5 fF to stop, in
every slice. X is still above the 10 fF aimed at for everything but its MIM cells. The rest of X's
vss share comes from its met3 bus, about 50 um high, its met4 exits and the met1 stubs that climb
the threshold channel to its track, and most of its other nets are neighbours in that channel.

## Decision bench

`signoff sim signoff/outskew_slice.toml decision --corner slow_cold` on the extracted slice and
bias gave no figure. The bench's first operating point failed gmin and source stepping, and the
run was still in ngspice's transient operating point of its first transient after 12 CPU minutes,
so it was stopped. A copy of that deck cut to one 6 ns transient was still there after 6 minutes.
The tt run was not made.
