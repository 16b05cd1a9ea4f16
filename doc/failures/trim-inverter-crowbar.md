# Full-strength threshold inverters draw too much supply current

The comparator_kick bench at tt gave 154 uW of supply power for one comparator with the threshold
inverters of doc/attempts/trim-6.md and the new arbiter, against 31.9 uW for the first cut. A copy of
the comparator with the inverters and the arbiter on their own zero-volt sources split it into 102 uW
in the two inverters, 12.7 uW in the arbiter and 39 uW in the rest, mostly the sense nodes, which now
carry about 20 fF more each. The power bench at tt then gave 2.79 mW for the converter (schematic), against
0.775 mW for the first cut and the 1.2 mW limit of the power row.

The inverter current is crowbar current. Each sense node falls at about 1 V/ns, so it spends more
than a nanosecond between vdd less the pull-up threshold and the pull-down threshold, and about half
the charge flows before the switching point (the pull-up against a pull-down it cannot yet overcome)
and half after it. Even steps need about 24 fixed units against the binary legs, and a unit can be no
smaller than a 0.42 um wide device, so the inverter is strong, by estimate several hundred microamps at its switching point.

What was tried, each at tt on comparator_kick (schematic):

| Change | Comparator power (uW) |
|---|---|
| attempt 6 as committed | 154 |
| pull-down cut once either inverter has switched, until precharge | 158 |
| a 0.42/2 device on every unit | 102 |
| a 0.42/6 device on every unit | 96 |
| a 0.42/16 device on every unit (inverters 34 uW, arbiter 13 uW) | 89 |
| 6 fixed pull-down units and 0.42/1 leg switches | 87 |

The cut did not lower the power as built and was not pursued. Long series devices limit every unit,
but with about 70 units in parallel the inverters still took 34 uW, and they spread the step over the corners by 1.5 to
1.8 again. The weak inverters also lose the even steps. The inverter is therefore left as in attempt
6 and the power figure stands as a known failure of this branch. A lower-current design must limit
the current of all units together at the switching point without taking the trim out of the input
devices, for example a shared current limit per side that switches off after the decision, and must
keep the sense node load near 6 um2 of gate.
