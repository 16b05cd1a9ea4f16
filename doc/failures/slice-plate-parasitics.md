# Plate and wiring capacitance on the drawn sense and X nodes

With the slice and bias extracted in the converter, the ramp missed 12 codes at tt and 15 at
slow_cold and fast_hot (comparators 1 to 6 always high, 7 to 15 low until the window's top), and
the slice's own decision bench did not finish. The extracted slice carries 99 fF on each X node
and 56 fF on each sense node besides the MIM cells: 42 fF from X to vss and 28 fF from the sense
node to vss. The coupling unit's second cell is written `xccx cmid x`, and the cell's first terminal
is its top plate, so every coupling unit puts its met3 bottom plate on X. With C_X about doubled, a
halves and the sense node must fall about 1 V before X reaches the inverter's switching point, below
the clamp. vreset, a 1 MOhm divider with 1.7 pF, also moved by 50 to 120 mV with the clkc and stop
buses that run beside it through every slice.

Fix, not yet made: both cells of every unit with their bottom plates on the unit's middle node
(`xccx x cmid`, and the same for the trim, centre and fixed-load units), the sense nodes routed
short from the sense stage to the arrays, and vreset shielded from the clock buses with more
decoupling. The converter's benches take the schematic slice and bias until then.
