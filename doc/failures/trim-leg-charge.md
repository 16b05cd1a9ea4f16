# Disabled trim legs reversed the trim

The first threshold inverter with full-strength legs had each leg's switch between the supply rail
and the input device, so the input device's drain sat on the output. Its DC switching point moved the
right way, about 8 mV a code at tt, but the single-tap trim bench at tt moved the trip point the wrong
way, by about 1 mV a code in the middle and less towards both ends.

A disabled pull-up leg keeps its inner node at vdd through precharge, because its input device was on
with the output high at the end of the last evaluation. As the sense node falls, the input device turns
on again and hands that charge to the output, which then rises earlier. The vin side carries more
disabled pull-up legs the higher the code, so its edge came earlier and the trip point fell. The
dynamic effect was larger than the static shift and had the opposite sign.

Each switch now sits between the output and its input device. A disabled leg is cut off from the
output and its inner node only follows the input. The three-tap trim bench then moved the trip point
the right way at every code on taps 1, 8 and 15 at tt.
