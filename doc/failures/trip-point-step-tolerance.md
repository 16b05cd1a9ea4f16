# Trip points scattered at the converter decks' step limit

The first characterisation runs used the ramp's settings, steps limited to 0.1 ns at the default
reltol of 1e-3. Four bisections in a row of one comparator at tt (tap 8, trim code 0, 60 mV in ten
halvings, schematic, no mismatch) gave trip points of -0.91, +0.67, -1.44 and +1.90 mV. In the deck
of fifteen slices one comparator's trip point at the centre code came out 8 mV apart in two searches
of the same run, and the step search of a slow_cold sample stopped on comparator 11, whose trip
point at its step code fell outside the window of 0.5 to 12 mV a code.

The comparator turns the input into a race of a few picoseconds a millivolt, and the error that the
step control allows in that race is larger. With the step limited to 10 ps or 20 ps, or with reltol
at 1e-4 or 3e-4, or with trtol at 1, the same four bisections agreed to within 0.06 mV, near 0.15 mV.
No internal node of the comparator kept a trace of earlier decisions at the start of evaluation.

The characterisation and converter decks of the model benches now run at reltol 3e-4 with 0.1 ns
steps. On one thread of a busy machine the four bisections took 23 s at the default reltol and
34 s at 3e-4 in signoff's hsa mode, and 18 s, 27 s, 42 s (1e-4) and 58 s (20 ps steps) in ngspice's
default mode. The comparator benches (offset, trim, decision) step at 20 ps already. The ramp and
held decks still run at 0.1 ns and the power deck at 0.2 ns, all at the default reltol, so a ramp
transition can sit a few millivolts from where a finer run would put it.
