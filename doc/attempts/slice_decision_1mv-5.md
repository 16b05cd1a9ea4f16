# Slice decision time, attempt 5

Row: slice_decision_1mv.

What changed: a variant of the threshold block with 72 coupling units and no fixed load on X, in
its netlist and its drawing, because the drawn X node's wiring (about 12 fF to vss and 30 fF to
other nets) takes the fixed load's place. The trim rows moved next to the comparator, the X rows
follow and the sense rows close the array, so the far-plate buses are three rows long. That slice is
155.8 by 97.0 um, and it was LVS matched (`signoff extract signoff/outskew_slice.toml`). The variant
is not kept: it misses trim_step_max on the schematic converter (below), so the netlists and the
drawing stay at 62 coupling and 36 fixed-load units.

We first compared the extracted and the schematic slice node by node at tt with a copy of the
decision bench that holds the inputs 12 mV above taps 1 and 8
(doc/failures/slice-sense-node-extracted-load.md). The drive is the same, and the sense node's
load is 190 fF extracted against 76 fF schematic. Most of the difference is wiring straight on
the sense node: its own track and the threshold-channel tracks of the far plates that the code
switches onto it. en and release also come 0.24 and 0.63 ns later on the extracted slice, so the
precharge PMOS fights the pair for the first nanosecond.

## Figures

| Run | Corner | Figure |
|---|---|---|
| probe copy, extracted, before | tt | sense node 0.177 V/ns, X lowest 0.678 V (tap 8) |
| probe copy, extracted, 72/0 | tt | sense node 0.183 V/ns, X lowest 0.555 V, no ain edge before stop (tap 8) |
| probe copy, extracted, 72/0 | slow_cold | sense node 0.27 and 0.33 V/ns, X lowest 0.489 and 0.476 V against a switching point near 0.61 V, no ain edge before stop (taps 1 and 8) |
| probe copy, schematic, 72/0 | tt | sense node 0.59 V/ns, ain at 1.40 ns (tap 8) |
| `signoff sim signoff/outskew_slice.toml decision`, extracted, 72/0 | slow_cold | trip points found on all three taps (the earlier drawing kept one decision over plus and minus 30 mV), no dout edge at plus or minus 1 mV, no figure |
| `signoff sim signoff/outskew.toml decision`, schematic converter, 72/0 | tt | t_decide_ns 1.93, time gain 11.0 ps/mV, spread 7.2 % |
| `signoff sim signoff/outskew.toml trim`, schematic converter, 72/0 | tt | step 3.36 to 3.73 mV, spans -26.9 and +23.8 mV, so trim_step_max (2.5 mV) is missed |

X now passes the switching point by about 0.13 V at slow_cold, but late, and the inverter's 1/1
pull-up then charges ain (23 fF of wiring) too slowly for the arbiter to act before stop.

The schematic X node has no wiring, so without the fixed load its C_X falls by about a quarter
and the trim step rises by as much. The schematic needs a load on X that stands for the drawn
wiring (about 45 fF at tt from the extraction) before these counts can serve the converter's
benches, and a plain capacitor in the threshold block would fail the slice's LVS.

## What limits it

- The sense node's direct wiring, about 86 fF at code 0, which the unit counts cannot reach.
- The start of the fall, about 0.6 ns late because of the wiring on en, enb, end and release.
- The threshold inverter's pull-up against ain's extracted load.

## Next

- Draw the trim switches beside their units at the array's edge, out of the threshold channel,
  so that the far plates and the sense node carry a few microns of wire each.
- Shorten the precharge delay. The 0.42/1 and 0.84/1 inverter that drives end sets most of the
  release delay once it carries its wiring (outskew_comparator).
- Scale both devices of the threshold inverter together, which keeps its switching point and the
  replica's, and measure the extra gate load on X against the faster ain edge.
