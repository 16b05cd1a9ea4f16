# Time gain read through the comparator's memory

The decision bench reads each edge pair after a leading conversion 50 mV on the other side of the
trip point. While the pair's floating source kept the last evaluation's level, that lead moved the
trip point against the probe, so tap 1, where the source carried most history, read 10% low. With
the source reset in precharge and nothing else changed, slow_cold read 6.72, 5.10 and 4.55 ps/mV on
taps 1, 8 and 15 (23% spread) against 6.0, 5.1 and 4.6 ps/mV (14.3%) before (schematic,
`signoff sim signoff/scratch_s4.toml decision --corner slow_cold`). Taps 8 and 15 did not move.

The spread row had been met only through the memory. The real spread is the tail's loss of
current on tap 1's 75 mV of headroom (doc/failures/tap1-tail-time-gain-spread.md), and it is
tracked in the time_gain attempt records.

The source reset is not kept in the netlists (doc/attempts/memory-3.md), so the converter's
time_gain_spread figure still carries the memory's share.
