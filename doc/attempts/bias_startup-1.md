# Bias start-up, attempt 1

Row: bias_startup.

What changed: first outskew_bias, with 1/2 PMOS ratio loads and output devices, 4/0.5 tails and
10 pF on vbias, and a 0.42/4 start-up injector.

Figure: vbias within 1 % of its final value 2.1 us (tt) and 3.8 us (slow_cold) after the start of a
1 us supply ramp, that is 1.1 and 2.8 us after the supply was up. A stronger 1/0.5 injector brought
slow_cold to 3.4 us; the loop's own bandwidth set the rest (doc/failures/bias-loop-bandwidth.md).

Run: the bias cell alone with 250 fF standing for the tails, scratch deck with `signoff sim` at tt,
slow_cold and fast_hot, schematic.
