# Large trim legs made the decision too slow

The first geometric inverter used lvt units of 0.42/0.3 (pull-down) and 1.0/0.35 (pull-up), 18 and 9
fixed units beside the binary legs. In a DC sweep its steps were even and its mean step over headroom
was 0.0146 at tt, but its gates put about 13 um2 on each sense node, against 3.6 um2 before. The
decision bench at tt gave 4.77 ns on tap 1 (2.06 ns before) and 4.66 ns at slow_cold, over the 4.0 ns
limit. A version with 0.42/0.35 pull-up units (7.7 um2, switching point 0.76 V) still took 3.99 ns at
tt, because the sense node must also fall further.

Every leg must be a whole number of units, and the fixed part must be near 20 units for even steps, so
the unit must be the smallest device. We use regular 0.42/0.15 pull-down units and lvt 0.42/0.35
pull-up units (5.6 um2 with the switches off the sense node), which also hold the switching point near
0.84 V at every corner. The decision bench then gave 3.12 ns at tt, 3.01 ns at slow_cold and 3.74 ns
at fast_hot on tap 1.
