# Sense enable too slow at slow_cold

en, which closes the tail switch and both drain switches, came from a NOR with two 1.68/0.15 PMOS in
series driving about 30 fF of switch gates. At slow_cold it reached 1.0 V 0.5 ns after clkc and 1.6
V only after 1.2 ns, so the drains' and the tail's transient, and the neutralisers' edge on enb,
fell inside the held window that starts 0.5 ns after clkc. The held node moved by 10 to 14 mV there
(schematic converter, held bench inputs near tap 8).

Fix: en is a NAND of clkc and a local inverted stop, followed by one 2.5/5 um inverter, two stages
after clkc. enb is the NAND's output and drives the neutralisers and the equalisers. The decision at
1 mV at tt came 0.16 ns earlier (2.04 to 1.88 ns, with the reset-depth change of the same round),
and the held-node transient at tt is over by about 0.7 ns after clkc.
