# Minimum-size trim units raised the comparator offset

The offset bench at fast_hot and 1.62 V, 30 fixed-seed mismatch samples, gave a sigma of 17.6 mV with
the threshold inverters of doc/attempts/trim-6.md, against 3.83 mV for the first cut and the 5 mV limit
of offset_sigma. Three samples reached the edge of the bench's plus or minus 40 mV search (39.99,
39.99 and -38.70 mV), so 17.6 mV is a lower bound.

Each inverter is built from units of 0.42/0.15 and 0.42/0.35, the smallest devices the kit allows,
because every leg must be a whole number of units. The gate area that sets the switching point is
therefore about 1.5 um2 on each side, and the enabled legs of 1 to 8 units add their own, larger
threshold spread. On this untailed stage a shift of the switching point refers to the input at about
half its size (doc/attempts/trim-6.md), so the inverters now dominate the offset.

This was found after the inverter was chosen and is not fixed. A fix must give the switching point
several times the gate area, which also adds sense node load (decision time) and crowbar current
(doc/failures/trim-inverter-crowbar.md), or move the trim off minimum-size input units.
