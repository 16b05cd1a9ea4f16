# A pull-down limit puts the switching point in the tail's start

The first inverter after the ratioed one kept full-strength input devices and limited only the
pull-down, with 48 fixed and 15 switched 0.42/2 units on vbias. A falling sense node then switches
it where the 4/0.5 lvt pull-up overtakes the limit, near 1.0 V at tt. The quick trim estimate (one
transient of sixteen comparators at every code, schematic, tt) gave a trip point that moved by
less than 3 mV over the whole code, the wrong way, and sat 17 to 42 mV below the tap at code 0.

The cause is the sense node's first 150 ps. As clkc rises the drains and the tail node leave
ground together, and with a light inverter load the sense node drops from vdd to about 0.55 V in
that time (probe at tt, tap 8). A switching point at 1.0 V is crossed inside that drop, where the
input has not yet made any difference in current.

Fix: the limit moved to the pull-up side, on a mirror of vbias, so that the switching point is the
lvt pull-down's threshold plus about 0.3 V and lies in the integration that follows.
