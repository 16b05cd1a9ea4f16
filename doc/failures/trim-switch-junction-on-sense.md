# Trim units switched onto the sense node reversed the trim

The threshold block's trim units were moved from a switch to vss alone to a switch pair, so that
each unit's far plate sits either on vss (load on X) or on the sense node (part of the coupling
capacitor). With C_X unchanged by the code, the step should be the unit over the coupling
capacitor. The first cut, a 0.42/0.15 NMOS to vss and a 0.42/0.35 lvt PMOS to the sense node for
every unit, gave -1.58 mV a code at tt on tap 8 (bench/dev/edges.sp, schematic): the trim moved
the trip point the wrong way.

A unit that couples puts its far node on the sense node, and with it the NMOS drain junction, the
PMOS drain junction and the PMOS channel, about 1.5 fF against a unit of 1.3 fF. Those slow the
sense node by more than the unit speeds X, so a side with more coupling units was slower.

Fix: every group has a twin far node with the same two switches and no capacitor, driven from the
pin's complement, so the sense node carries the same switch parasitics at every code. The switches
are single devices of the group's width, regular PMOS of 0.15 um length, to keep the channel on the
sense node small. The step at tt on tap 8 then came out at +2.48 mV with the first sizing.
