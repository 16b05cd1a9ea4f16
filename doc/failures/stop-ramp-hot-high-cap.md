# stop ramp missed clk at the hot corners with high capacitance

stop was a MIM ramp discharged from vdd by a mirror of vbias and picked up by an inverter near half
the supply. Its delay went as C vdd / 2I, while the sense nodes fall by the reset depth over a, and
the reset depth follows the tail current through a poly resistor. With I/gm held, the tail current
is lowest when hot, and the ramp's swing grows with vdd while the sense node's does not. At ss_hot
and ff_passives_high the ramp had not switched when clkc fell, so stop never rose and the decision
bench gave no figure. At fast_hot it came 1.20 ns after the latest decision and at slow_cold 0.38 ns
after it (schematic, decision bench, commit 97cab39).

Fix, measured and not yet in the netlists: stop from a replica of one comparator side at balance,
with the comparator's own threshold block and a local copy of the reset level, followed by eight
inverters and a latch that holds stop until clkc falls. The replica's pair sits near tap 1, so its
tail has tap 1's headroom. It follows every locked corner, ss_hot and ff_passives_high by 0.08 to
0.34 ns, but it comes early at ss_cold_hv (doc/failures/stop-replica-gate-level.md) and voids the
held bench at tt (doc/failures/held-void-with-early-stop.md), so the ramp stays
(doc/attempts/power-3.md).
