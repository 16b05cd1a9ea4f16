# Held node falls as the pairs take their channel charge back

The opposite-phase dummies on clkb cancel the step on the held node as clkc rises, and the held bench
reads the node from 0.5 ns after that edge. They do not cancel what follows. In precharge every
pair sits in full inversion with its drains and tail at ground. When clkc rises the drains jump to
0.7 to 0.9 V (tt) and the tail to 0.2 to 0.3 V, the pair gives up channel charge, and the dummies
take it back. During evaluation the drains and tails return to ground, the pairs take their channel
charge back from the held node, and the dummies keep theirs. On main's netlists the held node ends
47 mV (tt), 30 mV (slow_cold) and 50 mV (fast_hot) below its value 0.5 ns after clkc.

Inside the bench's window two couplings act. The drains of the comparators far below the input fall
with their sense nodes through the gate-drain overlap, once the sense node is below the drain
switch's source level. The tails of the comparators far above the input fall by about 0.1 V when their
reference side empties, through the gate-source capacitance.

Fix tried: a 3.0 pF hold capacitor halves the movement (doc/attempts/held_drift-1.md), and a
stronger clkb pull-down, meant to bring the dummies' charge earlier, helps only at fast_hot
(held_drift-3.md). Neither removes the return, which needs a node that rises as the drains fall, or
drains and tails that stay still until the decision.
