# Held-node drift, attempt 5

Row: held_drift (own row, at most 2.0 mV).

What changed:

- The held bench. Its 20.9 mV at tt was a window that ran into the next conversion, because the
  judged comparator had not flipped (doc/failures/held-bench-no-flip.md). The judged conversions now
  follow four alternating ones, and each pass sets the source's centre and swing from two
  calibration runs so that the held values sit 4 mV either side of the tap.
- en is a NAND of clkc and an inverted stop with one strong inverter after it, in place of the NOR
  with its weak series pull-up (doc/failures/enable-slow-at-slow-cold.md). enb comes before en and
  drives the neutralisers.
- The gate neutralisers are one MIM unit in series with one (1.3 fF), down from 1.7 fF. With the
  sharper en the old size took the held node 20 mV down at the edge and left it 7.5 mV low.
- din and dref are joined in precharge.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| frozen netlists, drift inside the real window (bench copy with inner nets) | 3.0 | 10.8 to 14.2 | 1.9 to 2.3 |
| NAND enable, 1.3 fF neutralisers, held bench | 2.23 | 2.80 | not read |
| the same, largest net step of the held node at clkc | 5.4 | 5.5 | 12 |

(mV, schematic converter, `signoff sim signoff/scratch_s3.toml held --corner CORNER` on
signoff/outskew.toml's held bench. The slow_cold run calibrated the input with one run a pass, the
others with two.)

At fast_hot the held node steps 11 to 12 mV up at clkc near tap 8, because the neutralisers return
less than the pairs give up there, so the comparator held 4.6 mV below its tap still decided high,
its port never moved and signoff voided the run, so the row fails there.

What limits it: the switch under the pair joins the pair's source to the tail's drain, which the
tail holds at ground through precharge. The source dips by about 60 mV as en rises and comes back
with a time constant near 0.2 ns, so at tt the held node still rises by 1 to 2 mV between 0.5 and
0.7 ns after clkc. After that, din sags by about 60 mV as its sense node falls (the 4/0.15
cascode's drain-induced threshold shift) and pulls the held node down by a few tenths of a mV
through the pair's gate-drain overlap. The net step at clkc now depends on where the input sits:
about -1 mV near tap 8 and -5 mV near tap 1 at tt, where more of the pairs have their input side
off, and +12 mV at fast_hot.

Next: keep the tail's drain off the floating node, either with the switch below the tail device or
with the tail's drain held near its working level in precharge, then the cascodes at a longer
length, and the neutraliser split so that the step does not depend on the input.
