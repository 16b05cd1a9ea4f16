# Slice wiring slowed the decision past its window

The first drawn slice put the N banks, the inverter input devices and the P banks above the
latches, so the sense nodes and the inverter outputs crossed four row pairs on met3 trunks. The
extracted slice carried 16 to 19 fF of wiring on sin, sref, ain and aref, and at slow_cold four of
the six decisions in the decision bench took longer than the bench allows, which reads dout 4.2 ns
after clkc rises and ends 0.5 ns later. The bisection then settles on the wrong side and the 1 mV
step finds no edge.

We reordered the rows so that the switches, precharge devices, correction devices and inverter
input devices share one channel, drew the series pull-downs as stacks so that their inner nodes
need no track, and moved the trim complement out of the latch channel. That brought the wiring to
about 11 fF on the sense nodes and 10 to 13 fF on the inverter outputs, which is still too much for
inverters starved by long bank units (doc/attempts/slice_decision_1mv-3.md).
