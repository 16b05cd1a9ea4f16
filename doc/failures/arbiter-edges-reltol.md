# Ramp reversals from the integration settings

The ramp still runs at the default reltol with 0.1 ns steps, which
doc/failures/trip-point-step-tolerance.md already found to scatter trip points by a few millivolts.
Comparator 8's reversal at tt comes from the same error, and the other three look alike. The arbiter
sharpens each threshold edge through two inverters into edges of about 50 ps. In a replay of
comparator 8's ramp steps at tt with the ramp's settings, threshold edges 17 to 45 ps apart reached
the arbiter's latch 2 to 6 ps apart, and the comparator flipped once below its tap. With reltol at
1e-4 (at a 0.1 ns or a 20 ps step limit), or with the step limited to 20 ps at the default reltol,
the same steps kept their order through the buffers and the comparator switched once, cleanly.

Fix: judge reversals only from a converter deck at reltol 1e-4 or with 20 ps steps (3e-4, as the
model's decks use, is not checked on these edges yet). The ramp bench was not changed here, and its
CPU time with the finer setting has not been measured on the whole ramp.
