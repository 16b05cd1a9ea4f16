# Reset depth at fast_hot

The reset level is vm plus a fixed share of vdd - vm. With the lvt threshold inverter vm no longer
rises with the corner (0.63 V at every corner), so at 1.98 V the reset depth grew to 0.38 V with the
divider at 28%. At fast_hot the sense node falls at only 0.26 V/ns, and after an 80 mV kick at the
clkc edge X reached the switching point 0.1 to 0.2 ns after stop on tap 8 (probe, schematic).

The divider now takes 22% (243 and 861 um of res_high_po_0p35), so the depth is 0.23, 0.27 and
0.31 V at slow_cold, tt and fast_hot. At 1.62 V, where the offset is judged at every corner, the
depth is about 0.23 V, which refers a 3.3 mV switching-point sigma to about 1.6 mV at the input.

Not fixed yet. At fast_hot the edges still come about 0.1 ns after stop on taps 1 and 8, and the
trim steps there are 1.5 to 1.8 mV against 1.9 to 2.8 mV on tap 15, whose pair has more headroom
and decides before stop. A passive divider cannot give a depth that stays flat or falls with vdd,
so the fix is either a faster sense stage at fast_hot or a reset depth taken from a reference that
does not follow vdd.
