# held bench void with stop 0.65 ns earlier

With stop from the replica side (2.78 ns after clkc at tt, was 3.41 ns), the held bench at tt gave
no figure. Neither judged comparator flipped between its conversions 4 mV either side of its tap,
and the held node stepped 7.25 mV at clkc, against 2.64 mV with the old stop in the same bench
(schematic converter, `signoff sim signoff/outskew.toml held --corner tt`). The decision and
kickback benches were unaffected.

The likely cause is the pair's floating source, which keeps the level it had when the sense stage
was switched off (memory row). An earlier stop leaves it at another level, and the step at en, which
the neutralisers were sized for with the old stop, grows. Not mended yet: the neutralisers or the
source's precharge level must be set again for the new stop before it lands.
