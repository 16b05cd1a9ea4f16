# Ramp step limit too coarse for the arbiter's buffered edges

The ramp limits the simulator's step to 0.1 ns (doc/failures/ramp-step-size.md), which was checked
on the first comparator. The present arbiter sharpens each threshold edge through two inverters into
edges of about 50 ps. In a replay of comparator 8's ramp steps at tt with the 0.1 ns limit, threshold
edges 17 to 45 ps apart reached the arbiter's latch 2 to 6 ps apart, and the comparator flipped once
below its tap. With the step limited to 20 ps and reltol at 1e-4, the same steps kept their order
through the buffers and the comparator switched once, cleanly.

Fix: a converter deck that judges the order of decisions near a trip point needs a step limit that
resolves the arbiter's buffered edges. The ramp bench was not changed here. The replay with the finer settings
took about three times as long, and the ramp already takes 30 to 60 minutes a corner.
