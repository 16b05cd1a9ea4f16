# stop came after clk at fast_hot

stop is a ramp discharged by a mirror of vbias, so its delay follows the tail current. With the
pair lengthened from 0.77 to 0.9 um the loop holds the same I/gm at about 14 % less current, and at
fast_hot, where stop already came 2.3 ns after the latest decision, the ramp had not crossed its
inverter's threshold when clk rose. clkc fell, reset the ramp, and stop never rose, so the decision
bench's stop measure found nothing and signoff voided the run (schematic, decision bench at
fast_hot; the decisions themselves came by 2.21 ns).

Fix: the ramp's mirror is 18.4/0.5 in place of 16/0.5, the same ratio to the tail current as
before.

The sense stage that needed this fix is not kept in the netlists (doc/attempts/memory-3.md), so the
fix is not in them either.
