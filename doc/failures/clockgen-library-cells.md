# Clock generator built from library cells was too slow

The first clock generator used sky130_fd_sc_hd inverters, a NOR2 and a NAND3, with a pass gate
to align phib with phi. The clockgen bench gave a non-overlap (phi falling to clkc rising) of 0.51 ns
at tt, 0.89 ns at slow_cold and 0.45 ns at fast_hot, against 0.2 to 0.4 ns, and phib lagged phi by
87 to 123 ps. Larger cells (inv_16 on clkc) still left 0.65 ns at slow_cold. The library cells use
high-threshold PMOS, which are slow at ss and -40 C, and the phase drivers took two stages after
the gate.

We rebuilt it from nfet_01v8 and pfet_01v8 devices. phi is the NOR of clkb and clkc and phib the
NAND of clkt and inverted clkc, so the sampling edges come from the gates' parallel devices one
stage after the phase splitter. The non-overlap is now 0.26 ns at tt, 0.38 ns at slow_cold and 0.21 ns at
fast_hot, and phi and phib cross mid-rail within 7 ps of each other.
