# stop from an inverter chain moved against the decisions

The first cut made stop from six long-channel inverters after clkc. Their delay was 2.94 ns at tt,
4.08 ns at slow_cold and 2.56 ns at fast_hot, while with I/gm held the sense nodes fall slowest at
fast_hot, where the tail current is lowest. At fast_hot the switch under the pair opened before
either sense node had reached its switching point.

Fix: stop now comes from a ramp. A current mirrored from vbias (16/0.5 against the tail's 64/0.5)
discharges a 4 by 5.6 um MIM capacitor once clkc rises, so the ramp follows the tail current and the
MIM-dominated sense nodes. Two long inverters after it add a logic delay that, like the threshold
inverters', is longest at slow_cold, where the tail current is highest.
