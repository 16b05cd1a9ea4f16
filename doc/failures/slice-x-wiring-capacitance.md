# Wiring capacitance on X above its aim

Besides its MIM cells and the met4 straps over its own units' plates, each X node of the drawn
slice carries about 12 fF to vss and 13 to 15 fF to other nets, against an aim of about 10 fF in
all. That extra load lowers a and adds a part of C_X that is not a ratio of like capacitors.

## Where it sits

We cut the vin side's X bus between the threshold channel and the array in a copy of the drawing
and extracted it with Magic alone, so that the two halves of X came out as separate nodes. The
comparator side's figures are the whole node's less the array side's.

| Part of X | To vss | To other nets | Largest other nets |
|---|---|---|---|
| Array side (met3 bus over the rows, met4 exits, straps beyond the plates) | 8.4 | about 3 | sense node 0.9, vin 0.7 |
| Comparator side (bus down to the channel, channel track, met1 stubs, gate pads) | about 3.8 | about 11 | ain 3.1, trimb1 1.4, trim3 1.2, clkc 0.7 |

Most of the vss share is therefore in the array, where the bus passes each row's leading vss dummy
plate and every X row sends its own met4 exit through the gap below it. Most of the coupling to
other nets is in the threshold channel, where X's met2 track lies 0.2 um from its neighbours and
the inverter's drain stubs run beside its gate stubs.

## What was tried

- X's rows now form one block next to the comparator, split about the trim rows, with the four
  sense rows at the top of the array. X's bus is two rows shorter, and X to the sense node fell
  from 2.2 to 1.2 fF. X's own total fell by under 1 fF, and each sense node's by about 3 fF.
- An empty level on either side of X's track in the threshold channel halved the trim nets'
  coupling, but the channel grew by 2 um, the inverter's drain stubs got longer and X to ain rose
  by 0.7 fF. The total did not change, so the change was dropped.

## What is left

Reaching 10 fF needs the array side's exits merged into one met4 spine per side, so that the rows
no longer each carry a track past the dummy column, and the threshold inverter placed under its
bus, so that X's channel track and stubs shrink to a few microns. Both move the routing of every
threshold net, and neither has been drawn.

## Extracted figures

From `signoff extract signoff/outskew_slice.toml` on the current drawing (build/extracted/
outskew_slice.spice), the slice alone, in fF. The middle-node column is the met4 strap over the
plates of the node's own units, in parallel with their MIM cells.

| Node | To vss | To its units' middle nodes | To other nets | Total | Largest other nets |
|---|---|---|---|---|---|
| X, vin side | 11.9 | 22.2 | 14.7 | 48.9 | ain 3.1, vin 1.6, trimb1 1.4, trim3 1.2, sin 1.1 |
| X, vref side | 12.2 | 22.2 | 12.9 | 47.3 | aref 2.8, trimb3 1.3, trimb1 1.2, sref 1.2, tap_lo 1.0 |
| sin | 7.7 | 13.3 | 13.6 | 34.7 | t0s 1.7, enb 1.6, stop 1.6, vbias 1.2, vcas 1.1 |
| sref | 8.4 | 13.3 | 12.2 | 33.9 | t0s 1.7, vreset 1.4, vdd 1.3, X 1.2, vcas 1.2 |
| vreset | 8.6 | | 15.2 | 23.7 | cens 2.5, tap_lo 2.3, t3s 2.3, sref 1.4, clkc 1.1 |
| vcas | 29.5 | | 8.9 | 38.4 | stop 3.2, sref 1.2, sin 1.1 |
| vbias | 10.9 | | 27.5 | 38.3 | tailtop 7.5, vin 6.0, cens 2.6, t3s 2.3 |
