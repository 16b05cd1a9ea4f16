# Operating point of the extracted slices

With the redrawn slice and bias extracted, the slice's decision bench stayed in its first operating
point for 12 minutes at slow_cold. Direct iteration, both gmin steppings and source stepping failed,
and ngspice fell back to its transient operating point, which by default steps at a hundred times
the run's own step (2 ns for a 20 ps run). The same circuit's `op` solved in seconds through the
transient operating point at its 100 ns default.

Fix: the configurations give ngspice `optran 1 1 1 100n 10u 0` in their [spice] init, so a run
whose steppings fail goes to 10 us of transient in 100 ns steps from zero, which settled the
extracted slice and bias in about 10 s and the extracted converter in about 15 s. Set in a deck's
.control it was lost at the next `reset`; set at start-up it holds for every run. Skipping the
steppings altogether (`optran 0 0 0`) took minutes at some crossed corners on the schematic
comparators, so they stay first.

A transient operating point does not serve the bias's loop-gain run: the inductor that closes the
opened loop at DC carries no current in it, and the start-up run's supply ramp reads 0 V at zero
time. The loop runs on a DC supply and starts from the closed loop's operating point, given to every
node as a nodeset.

The model's decks keep direct iteration and source stepping first (`optran 1 0 1 100n 10u 0`),
because the transient operating point of the schematic array of fifteen comparators with mismatch
had not finished after 10 minutes at slow_cold, while source stepping solves it in about 30 s.
