# Bias set point lost to the replica's mismatch

The first outskew_bias had one replica pair equal to the comparator's, across one LSB (refn to tap
1), and held its drain currents at 11 to 9. In a mismatch run of the bias alone (30 samples at tt)
the tail current ranged from 0.1 to 75 uA around 22 uA, and in the offset bench at 1.62 V several
comparators, starved by their bias, never decided, so the bisection railed at plus or minus 40 mV.
I/gm is 16 mV over the log of the ratio, so a 2.7 mV replica offset moves it by 17 % and a 3 %
mirror error by 15 %, and the multiplied loads drew a single mismatch value each.

We now take the replica across four LSBs (refn to tap 4) with a ratio of 20 to 9, build each replica
device from four copies of the comparator's device (same W/L and current, four times the area), and
draw every load unit as its own instance. The same run then spread the tail current from 16.2 to
24.0 uA (sigma 2.1 uA) and I/gm by 1.9 mV. The higher ratio made the loop gain four times larger, so a
diode-connected unit on the high side now sets the gain at dhi, and the output stage grew to three
units so that the line recovers from the start-up overshoot.
