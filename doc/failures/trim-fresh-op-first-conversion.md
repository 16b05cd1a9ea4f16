# First conversion after an operating point

The trim bench compares its trip point of code 0 on tap 8 with a bisection in which every probe
starts from an operating point. With the lvt threshold inverter that bisection ended on the low end
of its +-2 mV window at every corner (fresh_op_difference_mv of -1.98), which read as memory.

A bench that searches the same trip point three ways (bench/dev/fresh.sp, tt, schematic) shows
that it is not. The first conversion after an operating point decides high for every input within
+-6 mV of the tap, so a probe taken there has no trip point. Taken at the second conversion, the
trip point is 1.41 mV with the probe input held for both conversions, 1.59 mV after a conversion at
the top of the window and 1.31 mV after one at the bottom. The one-transient search gives 1.04 mV.
The 0.28 mV between the two histories is the comparator's memory. The remaining 0.3 to 0.5 mV
against the long transient belongs to the bias lines, whose decoupling on vreset and vbias takes
microseconds to reach its periodic state.

Fix: not yet in the bench. The fresh bisection should probe the second conversion after the
operating point.
