# Legs drawn as single wide devices lose their binary ratio

The first pull-up limit drew the fixed part and the four legs as single devices of 0.42, 0.84, 1.68,
3.36 and 5.04 um width at 2 um length. The quick trim estimate at tt on tap 8 gave trip points of
-16.2, -12.9, -1.98 and -4.02 mV at codes -4, -5, -1 and 0, so the trip point was not monotonic where
the larger legs change over. A 0.42 um device carries a different current per micron of width than a
3.36 um device, so the legs did not stand in the ratio of their widths.

Fix: every leg is made of whole 0.42/2 units, each its own instance so that each also draws its own
mismatch, and the same estimate was then monotonic at every code.
