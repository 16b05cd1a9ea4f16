# Time gain, attempt 1

Rows: time_gain (own row, at least 5 ps/mV on taps 1, 8 and 15) and time_gain_spread (own row,
within 15 % of the three taps' mean), every corner.

What changed: the first measurement, on the third comparator (decision bench, schematic slices).

| Corner | Tap 1 | Tap 8 | Tap 15 | Spread | Decision at 1 mV (ns) |
|---|---|---|---|---|---|
| tt | 9.0 | 8.4 | 7.8 | 7.3 % | 2.04 |
| slow_cold | 6.5 | 5.1 | 4.1 | 23.9 % | 2.40 |
| fast_hot | 14.6 | 13.7 | 12.9 | 6.2 % | 2.66 |

(ps/mV, `signoff sim signoff/outskew.toml decision --corner CORNER`, frozen netlists.)

The gain is the integration time over I/gm. With I/gm held, the tail current follows mobility, so
slow_cold integrates fastest, and the reset depth there (22 % of vdd less the replica's switching
point, 0.23 V) is the smallest of the three corners. Tap 1 leaves the tail about 80 mV at slow_cold,
so its current is lower and its gain higher than tap 15's. The sizing round before the drain
switches read 10.0, 8.2 and 7.35 ps/mV at slow_cold with a 24/0.15 tail switch; the 8/0.15 switch
kept here drops more of tap 1's headroom.

Next: a reset depth from a level that does not follow vdd, deeper at slow_cold, and the tail switch
back at 24/0.15 with a dummy for its charge.
