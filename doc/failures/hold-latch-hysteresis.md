# Hold latch loading gave the comparator memory

The first decision bench at tt found no rising edge of dout at the trip point plus 1 mV after a low cycle. A bisection with a leading cycle showed the trip point at -1.94 mV after a low decision and -4.66 mV after a high one, a memory of 2.7 mV.

The arbiter outputs drove the upper device of each hold-latch NAND stack. The gate capacitance of that device depends on whether the lower device is on, which is set by the stored decision, so the arbiter saw a load imbalance that favoured the previous result.

We moved the arbiter outputs to the devices next to vss, whose source and drain are both at vss in precharge whatever the stored state. The same bisection then gave -3.17 and -3.43 mV, a memory of 0.25 mV.
