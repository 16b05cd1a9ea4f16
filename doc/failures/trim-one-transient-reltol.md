# Trip points in one transient at the default reltol

The trim bench finds all trip points in one paused transient. At the default reltol (1e-3) the same
code searched four times in a row on taps 1, 8 and 15 gave trip points that moved by up to 0.7 mV
between searches at tt, a third of a trim step. At reltol 3e-4 the four searches agreed within
0.03 mV, and the bench takes about 8 CPU minutes a corner.

Fix: the trim and offset benches run at reltol 3e-4. The trim bench also prints the difference
between its trip point for code 0 on tap 8 and a bisection in which every probe starts from an
operating point (fresh_op_difference_mv).
