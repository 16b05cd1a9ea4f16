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
| X, vin side | 14.9 | 24.2 | 26.1 | 65.2 | t1f 3.3, ain 3.2, clkc 2.5, vreset 1.8, cenf 1.7 |
| X, vref side | 15.5 | 24.2 | 26.2 | 65.9 | aref 4.3, t1f 3.9, clkc 2.8, cenf 2.0, t0f 1.9 |
| sin | 9.7 | 15.6 | 25.9 | 51.2 | t0f 2.7, vdd 2.3, stop 1.9, enb 1.7, trim1b 1.7 |
| sref | 9.4 | 15.6 | 26.6 | 51.6 | t0f 2.8, vdd 2.6, aref 2.1, t3d 1.7, trim1b 1.7 |
| vreset | 11.2 | | 27.8 | 39.0 | clkc 5.2, cenf 3.3, t3f 2.4, tap_lo 2.2, X 1.8 each |
| vcas | 30.5 | | 9.5 | 40.0 | stop 3.4, sref 1.2, sin 1.1 |
| vbias | 11.0 | | 28.8 | 39.7 | tailtop 7.5, vin 6.2, t3f 2.9, cenf 2.9, tap_lo 1.7 |

The switched trim units added about 16 fF to each X node and 17 fF to each sense node against
the drawing with one NMOS a unit (48.9 and 34.7 fF on the vin side). On X most of it is the longer
bus over 62 coupling and 36 fixed-load units, the four-finger lvt reset gate's drain and its clkc
pads, and the far plates' straps beside X's in the trim rows. On the sense node it is the run of
twenty PMOS sources and the met2 track that joins them. The far-plate coupling to X only enlarges
the trim units a little, and the twins carry matching wiring on the sense node, so the code step
stays a ratio. The clkc share on X (2.5 to 2.8 fF, 0.7 fF before) adds to the reset gate's own
overlap, and both sides see it alike.
