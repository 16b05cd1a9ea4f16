# Threshold rows wider than their wells

The first drawing of the switched trim units put every new device in the threshold rows. The PMOS
row reached 58.7 um either side of the centre line, past the 33.5 um over which the rows draw
their rails, wells and implants, so Magic flagged P diffusion outside the n-well and LVS found ten
PMOS without a vdd body and a trim gate on the wrong net.

We moved the fourteen trim inverters (the comparator's four complements and each block's five pin
complements) to the ends of the arbiter rows, where they pair up as PMOS over NMOS, and widened
the comparator rows to 45.5 um either side. The PMOS row now ends at 44.5 um, inside the vss and
vdd port lines, and the threshold channel was packed first-fit to win back most of the height
that the extra nets cost.
