# Gate neutralisation doubled the clkc-edge kick

As the switch under the pair closes, each gate draws about 5.4 fC from its source at tt. The first
cut's dummies had their channels on clkcb, so they formed a channel on the same edge and drew more:
the input side drew 12.2 fC through its 1 kOhm source (bench/dev/kick.sp).

Fix: the dummies sit on clkc, whose rising edge empties their channels back into the gates. At
1.4/0.9 the charge drawn over the edge is 0.16, -1.42 and 2.66 fC at tt, slow_cold and fast_hot.
