# Ramp codes moved with the simulator's step size

The first converter ramps at tt, with the step limited to 0.2 ns, gave 22 to 29 code reversals and
12 to 19 bubbles, with comparators 3 to 6 flipping over 10 to 20 mV of input. A short converter
deck over taps 3 and 4 gave clean switching with the step limited to 0.1 ns and 0.05 ns and with
reltol at 1e-4, all three alike, and erratic switching again at 0.2 ns.

The comparator turns a few millivolts into picoseconds between two slow inverter edges, and the
arbiter picks the first. Each decision also rides on the held node, which all fifteen comparators
kick during evaluation, so a timing error in one comparator moves the input of the others. A step
that is coarse against those races decides them by the integration error.

The ramp now limits the step to 0.1 ns and starts it at 20 ps after each clock edge. The comparator
benches (offset, trim, decision) already ran with 20 ps steps. We keep this in mind for every
converter-level deck: a step limit is part of the bench, and a change of it needs the same check
against a finer run.
