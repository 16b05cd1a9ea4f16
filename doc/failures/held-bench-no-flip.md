# Held bench read the next conversion's decision

The held bench stepped the source 4 mV above and below tap 8 and tap 1 and read each judged
comparator's decision at its port. The sampler keeps about a quarter of the previous sample through
1 kOhm, and the first conversions still carried the start-up transient, so the conversion at 22 ns
was held 4 mV above tap 8 while the one before it had also decided high. The port did not move, the
measure found the next conversion's edge 12 ns later, and the window ran over stop, precharge and
the next clkc edge. That is where the 20.9 mV at tt came from. The drift inside the real window was
3.0 mV at tt and up to 14 mV at slow_cold, where en rose slowly (schematic converter, a copy of the
bench that wrote the held node and the sense stages of taps 1, 8 and 15).

Fix: the judged conversions are at 42 and 52 ns, after four alternating ones, and each pass first
runs the pattern twice to set the source's centre and swing so that the held values sit 4 mV either
side of the tap. The bench prints the held values' nearest and farthest distance from the tap, so a
calibration that misses shows in the figures.
