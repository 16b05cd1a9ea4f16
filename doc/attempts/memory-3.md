# Comparator memory, attempt 3

Row: memory (own row, at most 0.25 mV, taps 1 and 15, every corner).

What changed: the pair's source is reset in precharge. An lvt follower on the tap, 4.3/0.9 on a
16/0.5 sink from vbias (the pair's current density at balance), makes the level, and a 1/0.15
switch on enb joins the source to it. The pair's drains follow the
source through the pair. The pair is 8.6/0.9 (was 8.6/0.77) and the cascodes 8/0.3 (was 4/0.15), for
the time gain (time_gain-3).

| State of the sense stage | tap 1 | tap 15 |
|---|---|---|
| frozen netlists, edge-time deck | 0.86 | 0.86 |
| one follower on the tap, 1/8 of the pair on 1/16 of the tail | 0.04 | 0.42 |
| the same, 1/4 of the pair on 1/8 of the tail | 0.04 | 0.15 |
| the same, 1/2 of the pair on 1/4 of the tail | 0.02 | 0.04 |
| followers on both gates, a quarter of the pair each, tail switch below the tail | 0.46 | 0.02 |
| the same with the tail's source reset as well | 0.74 | 0.06 |
| the same as the row before last with a 1/0.15 reset switch | 0.33 | 0.02 |
| followers on both gates, tail switch above the tail | 0.05 | 0.00 |

(mV at tt, schematic, `signoff sim signoff/scratch_s4.toml memfast --corner tt --schematic`, a
scratch copy of the memory bench that holds each tap at its trip point after a conversion at each
end of the window, twice over, and divides the difference of the sense-edge time differences by
the time gain it reads itself, as in memory-2.)

The memory bench itself with followers on both gates, and the final netlist with the follower on the tap:

| Corner | Tap 1 | Tap 15 | Gate neutralisers in the run |
|---|---|---|---|
| tt | 0.05 | 0.00 | 2.6 fF |
| slow_cold | 0.05 | 0.05 | 1.3 fF |
| fast_hot | 0.69 | 0.44 | 1.95 fF |
| fast_hot, final netlist | 0.02 | 0.22 | 1.95 fF |

(mV, `signoff sim signoff/scratch_s4.toml memory --corner CORNER`, schematic comparator. The bench
bisects in 0.016 mV steps, so 0.05 mV is three steps. The neutralisers changed between the runs for
the held node, so the three corners are not one netlist.)

With followers on both gates the row was met at tt and slow_cold and missed at fast_hot, where the
tail current, and with it the sink's, is lowest: the reset level follows the input down after a
conversion at the top of the window only on the sink's current. The follower on the tap alone does
not move in track, and its edge-time figures were 0.02 and 0.08 mV at fast_hot and 0.01 and 0.04
mV at slow_cold (taps 1 and 15, 8.6/0.77 pair), so the final netlist keeps it. The memory bench reads it at 0.22 mV at fast_hot, met with little
margin, and tt and slow_cold were not run on the final netlist. Followers on both
gates were tried because the held node stepped up at clkc with the tap follower, but they stepped it
as much (doc/failures/source-reset-from-tap.md). With the tail switch below the tail, the tail's
drain and its charge into the floating tail source joined the reset node, and tap 1 kept 0.3 to
0.7 mV (doc/failures/tail-switch-below-tail-memory.md).

Next: a stronger pull-down on the reset level in track only, so that its current is spent where it is
needed, read at fast_hot first.

What it costs: the sink draws 15 uA in every comparator at all times, about 0.4 mW over fifteen
comparators at tt, which the power row (already missed) carries (power-2).

Not kept in the netlists: this attempt made held_drift worse at tt (4.53 mV against 2.23) and, by
estimate, power higher, and was read at one or two corners only, so the converter keeps the sense
stage of held_drift-5 and memory-2 until the tail's drain is held in precharge as well.
