# Trip points that follow the last decisions at tt

To save the operating point that every probe of the trim bench computes, we ran the same bisections
as one transient, a probe a clock period, with the inputs and trim pins moved in precharge
(schematic, tt, taps 1, 8 and 15, all 16 codes, three idle periods after each code change). The trip
points moved from the bench's, where each probe starts from its own operating point, by up to 5.0 mV
on tap 1, 11.6 mV on tap 8 (both at code 7) and 8.8 mV on tap 15 (code 5: 37.7 mV against 29.0 mV),
and by up to 4.2 and 3.6 mV on taps 1 and 8 between codes -7 and 6. Tap 8 lost its order between
codes -2 and -1 (-3.9 mV, then -7.6 mV) and between codes 2 and 3 (7.6 mV, then 6.0 mV). The idle
periods after a code change made no difference, so the trim legs had settled and the shift comes
from the probes before, whose decisions alternate in a bisection.

This is the memory seen at slow_cold in the linearity bench (comparator-memory-at-slow-cold.md), and
at tt it is already several millivolts. The node that keeps it has not been found. The ramp, whose
input moves 2 mV a conversion, stays monotonic, but a comparator that decides against its last
decision needs more overdrive than the trim bench's trip point says.

Not fixed here. The trim and offset benches keep an operating point a probe, so their figures stay
those of a comparator without history, and this note records the gap.
