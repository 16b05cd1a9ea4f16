# MIM array exits failed DRC on the first test array

The first test array of layout/mim.py matched its netlist at once, but DRC found two faults at the
exits from the array to its met3 buses.

- m4.2 (KLayout) and met4.2 (Magic): a 0.4 um met4 pad under each bus via3 came 0.25 um from the
  top-plate strap of the same row, which runs across every bus nearer the array. The first met4
  track now sits 0.4 um below the strap and its pads are 0.33 um high, and the row pitch follows.
- via2.5 (KLayout) and via2.4a (Magic): the met2 jog under each plate's via2 enclosed it by 0.05 um
  on three sides. The jog now runs 0.1 um past the via, so one pair of opposite sides has 0.085 um.
