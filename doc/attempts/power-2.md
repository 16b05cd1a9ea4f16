# Power, attempt 2

Row: power (at most 1.2 mW at tt, 1.8 V, 100 MS/s).

What changed: the source reset of memory-3 adds a 16/0.5 sink from vbias to every comparator,
which draws about 15 uA at all times, and the longer pair of time_gain-3 lowers every tail's
current by about 14 %.

This attempt was not run. Its power is estimated from power-1's split below.

By estimate from power-1's split, the sinks add about 0.40 mW (15 x 15 uA x 1.8 V) and the lower
tail current saves about 0.08 mW of the 0.55 mW that the tails and clamps take, so the converter
moves from 1.89 mW to about 2.2 mW. This attempt traded power for the memory row.

Next: the reset's current only in track (a sink switched by the comparator's precharge and off in
evaluation needs the reset level to start each precharge from a fixed level, which the tap follower
gives), stop closer to the latest decision at tt, and the threshold inverters' pull-up turned off
at stop (power-1).

Not kept in the netlists: this attempt made held_drift worse at tt (4.53 mV against 2.23) and, by
estimate, power higher, and was read at one or two corners only, so the converter keeps the sense
stage of held_drift-5 and memory-2 until the tail's drain is held in precharge as well.
