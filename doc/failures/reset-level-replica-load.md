# Reset level lifted by its own divider

The reset level is the replica inverter's switching point vm plus a share of vdd - vm taken from a
res_high_po divider. The divider's current flows into vm, which the shorted replica must sink. With
the first replica (four copies of a 0.42/0.15 and 0.84/0.15 inverter) that cost little, but once the
threshold inverter was lengthened for matching, the replica's output conductance fell and the same
11 uA lifted vm to 0.890 V at tt while the inverter itself switched at 0.696 V (DC sweep of one
inverter beside outskew_bias, schematic). X then started 0.51 V above the switching point, S had to
fall about 0.9 V to reach it, and the threshold edges came out only after stop.

Fix: the divider is about 1 MOhm and draws under 1 uA, and two replicas share it. vm now sits
6 mV above the inverter's switching point at tt and 3 mV at fast_hot. At slow_cold the replicas
sit near threshold and the gap is still 58 mV, which the divider ratio (28%) was chosen around, so
that the reset depth is 0.30 to 0.32 V at all three corners.
