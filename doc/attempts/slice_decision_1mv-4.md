# Slice decision time, attempt 4

Row: slice_decision_1mv.

What changed: the third comparator's slice, redrawn twice. Every MIM bottom plate now sits on a
middle node, the sense and X cells of the coupling capacitor are in rows of their own, vreset and
vcas run between vss shields, and the drawing follows the sense stage's NAND enable. The slice is
155.8 by 100.9 um. The decision bench of the slice's configuration takes ideal clock edges in place
of the clock generator, which is not drawn, and the configurations start every run from a
transient operating point in 100 ns steps (doc/failures/extracted-operating-point.md).

Figures (extracted slice and bias, `signoff sim signoff/outskew_slice.toml decision`): no figure at
slow_cold, tt or fast_hot. Every comparator kept one decision over plus and minus 30 mV at
slow_cold. The extracted X node carries about 12 fF to vss and 15 fF to other nets besides its MIM
cells, which takes a from 0.55 to 0.43, and X then stops 15 mV short of the threshold inverters'
switching point at slow_cold. With 72 coupling units and no fixed load, drawn and checked on a copy,
X passes the switching point by 0.14 V or more at every corner, but the extracted sense node falls
at 0.38 V/ns at tt against 0.9 V/ns on the schematic, and the decision at plus and minus 1 mV still
reaches no dout before stop (doc/failures/slice-x-overdrive-extracted.md).

What limits it: the wiring on X (mostly the array's exits and the threshold channel,
doc/failures/slice-x-wiring-capacitance.md), which lowers a and also loads the sense node through
C_c, and the threshold inverter's pull-up at slow_cold.

Next: one met4 spine for each array side's exits and the inverter drawn under X's line, then the
unit counts of the fix, and the sense node's slope compared device by device between the extracted
and the schematic slice.
