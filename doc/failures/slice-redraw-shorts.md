# Shorts in the slice redrawn for the frozen comparator

The first drawing of the slice for the frozen netlists was DRC clean in parts but LVS found three
shorts, each where a line moved for the neutralisers met a shape that had been drawn for the old
floor plan.

- tap_lo and clkc. tap_lo's trunk moved from the left edge to the vref array's bus, so that the
  neutraliser on tap_lo could reach it. The decoupling rows above the ladder still took tap_lo
  from that trunk, and their channel track ran across every comparator row to it. The decoupling
  now has its own short tap_lo line beside the ladder, which the ladder's head bar feeds together
  with the trunk.
- vdd and vss. The arrays moved 2 um outwards to make room for the vin and vbias buses, and the
  vref array's outer dummy plates then touched the vdd port line. The vdd line moved out with them
  and the slice is 0.5 um wider.
- tap_lo and vss. With the tail drawn in wider fingers the rows grew, and the decoupling's tap_lo
  track came level with a comparator vss track that ends on the vss line from the right. The
  decoupling's line now sits left of the vss line, so its tracks end 0.4 um short of any track
  that comes from the comparator.

DRC also found a met1 notch where two stubs of one net, one from each row, met the same track
side by side. The met1 bar that bridges such stubs now covers the full track width.
