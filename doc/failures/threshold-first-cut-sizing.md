# Threshold block, first cut: small step and inverter mismatch

The first threshold block (coupling capacitor of 72 units, fixed load of 40, inverter of
0.42/0.15 and 0.84/0.15) gave steps of 1.82 to 1.92 mV at tt on taps 1, 8 and 15 (trim bench,
schematic), so both spans missed 15 mV, and an offset sigma of 8.58 mV at tt and 1.62 V over 30
samples (offset bench, schematic).

We measured the terms of the step one by one at tt with a single threshold block driven from a
ramp on S, reading the fall of X and the charge into S:
- a unit that is switched off still puts 25% of its capacitance on X, because its floating switch
  node carries about 0.45 fF of junction in series with the 1.3 fF unit, so the effective step is
  0.75 unit;
- the division ratio moved by 0.63% a unit and the charge into S by 1.0% a unit of the block's own
  capacitance;
- with I/gm at 80 mV the measured step leaves about 20 fF on each sense node from the sense stage,
  so the second term of the step was diluted by a third.

The inverter's switching points differed by about 19 mV sigma between the two sides, which refers
to the input as 5 to 6 mV at a reset depth of 0.3 V.

Fix: the coupling capacitor is 52 units and the fixed load 18, which raises both terms of the step,
and the inverter is 1.26/0.5 and 5.04/0.5, whose gate makes up part of the fixed load. A first try
at 0.84/0.84 and 1.68/0.84 switched too slowly, and its replica was too weak for the divider
(doc/failures/reset-level-replica-load.md).
