# Replica pair gate level and the cold corners at 1.98 V

The replica side that times stop needs its pair's gate at tap 1 (0.788 V), since tap 1's tail has
the least headroom and makes the slowest decision. The clock generator has no reference pin, so the
gate is taken from a divider.

- From vss, at 7/16 of vdd, the gate was 0.70 V at 1.62 V and 0.88 V at 1.98 V. At slow_cold the
  replica's sense node then fell 35 % slower than tap 1's and stop came 0.84 ns after the decision,
  while at fast_hot and ff_passives_high it came 0.13 and 0.16 ns before it.
- From the local switching point (rvm) the gate is 0.73 to 0.85 V. That point moves with
  temperature and, when cold, with vdd, so the replica is still about 0.25 ns fast at ss_cold_hv,
  where stop comes 0.12 ns before the decision, and slowest at ss_hot, where it comes 0.14 ns before
  clk rises. A lower tap on the divider mends ss_cold_hv only once stop is already past clk at ss_hot.

Fix not made yet: the gate needs a fixed level near tap 1. refn (0.772 V) is the natural one, but
it is not a pin of outskew_clockgen, and adding it changes every bench that instantiates the block.
