# Threshold inverter too weak at slow_cold

With the inverter lengthened for matching (1.26/0.5 and 5.04/0.5 regular devices, pull-up enable
2.52/0.15), the trim steps at tt were 2.17 to 2.35 mV on taps 1, 8 and 15, but at slow_cold the trim
bench lost every trip point to the ends of its +-100 mV window (schematic). A probe of one
comparator on tap 8 at slow_cold showed why. The inverter switched near 0.62 V, where both of its
devices sat close to threshold, since 1.62 V is barely above VTn + |VTp| at ss and -40 C. X passed
that level 1.7 ns after clkc rose and stopped at 0.46 V on the clamp, but the inverter output first
dipped 0.1 V below ground through the gate-drain capacitance and then rose at only 0.5 V/ns, so both
edges reached mid-rail after stop.

A DC sweep of the regular inverter at slow_cold gave 4.8 uS of transconductance at its switching
point and 2.5 uA of drive with X 0.16 V below it.

Fix: the inverter is now lvt, a 4/0.5 pull-down under a 1/1 pull-up. Its switching point sits at
0.615 to 0.620 V at slow_cold, tt and fast_hot, because the wide pull-down holds it a little above
its own threshold, and it has 124 uS and 9.4 uA at slow_cold. The pull-down is in weak inversion
once X is 0.16 V below the switching point, so the current it draws after the edge is under 1 uA at
tt and 4.5 uA at fast_hot, less than the regular inverter's 7.9 uA there. The switching points of
two inverters differ by about 4.7 mV sigma (3.3 mV each), the same as the regular inverter's. The
reset-level replica follows with lvt devices, two in series each, and the reset switch is unchanged.
