# Sense resistor of the drawn bias failed DRC

The first drawing of outskew_bias (layout/outskew_bias.py) matched its netlist at once, but DRC
found two faults at the 0.35 um sense resistor.

- rpm.1a: the resistor implant was grown 0.2 um around the strip, as on the ladder's 5.73 um
  strips, which left it 0.75 um wide against a 1.27 um minimum. It is now drawn 1.28 um wide
  whatever the strip's width.
- m2.5 (KLayout) and met2.5 (Magic): the met2 pad under each head's via enclosed it by 0.075 um on
  every side. Via1 needs 0.085 um on two adjacent sides, so the pad is now 0.32 um square.
