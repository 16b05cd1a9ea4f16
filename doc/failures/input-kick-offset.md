# Input kick set the offset bench's trip point

With the clkc switches on the drains, each drain node jumps from 0 to about 1 V when clkc rises and pushes charge into the input gate. With vin fed through 1 kOhm and vref from a stiff source, the offset bench at tt and 1.62 V read -25 mV on a comparator without mismatch, and +0.5 mV once vref was also fed through 1 kOhm. The floating 133 fF input moved by 34 mV (4.5 fC) by the decision.

We added an opposite-phase dummy on each input, an lvt device with source and drain on the complement of clkc, which forms its channel as the drains rise. At 1.5/0.9 the kick at the decision fell to 4.3 mV (0.57 fC). The offset was still -8.9 mV because the sense nodes reached the inverter threshold within about 250 ps, inside the kick transient. A pair of the same area but half the current (3.5/1.85) and a larger sense node load brought the nominal offset to 0.03 mV.
