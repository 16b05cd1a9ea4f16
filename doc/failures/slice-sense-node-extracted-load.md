# Extracted sense node slowed by its own wiring

The extracted slice's sense node fell at 0.177 V/ns at tt against 0.458 V/ns on the schematic
slice, measured from vdd - 0.2 V to vdd - 0.5 V with the input 12 mV above tap 8. The drive is
the same in both. The tail carried 63 and 65 uA, the cascode on the falling side 33.5 and
34.5 uA, and vbias, vcas, the tail node and the pair's drains agreed within 4 mV. The sense node's
load through the cascode current is therefore 190 fF extracted against 76 fF schematic.

## Where the load sits

We removed groups of wiring capacitors from copies of the extracted netlist (a lumped capacitor
from vdd to vss kept the total) and read the slope again. Schematic and extracted runs are the
same deck, a copy of the decision bench with fixed inputs, at tt on the slice with 62 coupling
and 36 fixed-load units.

| Wiring removed | Sense node slope, V/ns |
|---|---|
| none | 0.177 |
| far-plate nodes t0f to cenf, both sides | 0.240 |
| sense node, except its strap to cmid | 0.210 |
| cmid, except to the sense node and X | 0.189 |
| X, except its straps | 0.186 |
| all of the above, with the straps and fmid | 0.382 |
| every wiring capacitor | 0.404 |
| (schematic) | 0.458 |

A capacitor model of the node fits both runs (191 and 81 fF). The sense node's direct load to
fixed nets is about 126 fF extracted against 40 fF of junctions on the schematic. About 36 fF is
its own track and strap run, and about 50 fF is the channel tracks of the far plates that the
code puts on the sense node (t0f, t1f, t2f and cenf on the vin side at code 0, 15 to 21 fF each).
That direct load accounts for about 85 of the 110 fF difference. X's and cmid's wiring make up the
rest and lower a from 0.53 to 0.44.

The far-plate tracks are costly because each crosses the threshold channel's 29 levels with its
stubs, so their length in the channel matters little. Drawing the trim switches next to the
centre line cut the far-plate wiring by about 1 fF a node and raised clkc's coupling to X from
2.5 to 4.3 fF, so it was not kept.

## Start of the fall

en crossed mid-rail 0.42 ns after clkc on the extracted slice against 0.18 ns, and release 1.05 ns
against 0.42 ns. The precharge PMOS still carried 23 uA 1.0 ns after clkc, so the sense node did
not leave vdd until about 1.1 ns. Removing the wiring on en, enb, end and release brought release
back to 0.43 ns. The 0.42/1 and 0.84/1 delay inverter that drives end is the slow stage.

## Fix

- Taking the fixed-load units out and growing the coupling capacitor to 72 units, with the trim
  rows next to the comparator, lowers the load through C_c and raises a, but leaves the direct
  load, so the slope rose only from 0.177 to 0.183 V/ns at tt. It also raised the schematic trim
  step above 2.5 mV, so it was not kept (doc/attempts/slice_decision_1mv-5.md).
- The direct load needs the trim switches beside their units, out of the threshold channel, so
  that the far plates and the sense node carry a few microns of wire each. That is a new floor
  plan for the threshold block and has not been drawn.
