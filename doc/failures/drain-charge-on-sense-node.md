# Drain charge taken from the sense nodes

With the pair cut from its cascodes in precharge, its drains fall to its source and the pair sits in
triode. As en closes the switches, the drains rise by about 0.35 V and the drain half of the triode
channel charge leaves through the cascodes, and both came off the sense nodes: they stepped 0.3 V
down within 0.15 ns, most of the switching depth, and the time gain fell to 2.3 to 5.4 ps/mV at tt
(schematic decision bench).

Fix: the precharge PMOS is driven from en through two inverters, so the sense nodes are held at vdd
for about 0.3 ns after the switches close and the drains' charge comes from vdd. The PMOS went to
3/0.15 because at 0.84/0.15 the sense nodes still dipped 0.2 V while it was on.
