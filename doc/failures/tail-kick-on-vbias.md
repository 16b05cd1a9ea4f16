# Tail kick on vbias

The 64/0.5 tails leave triode as the switch under the pair closes and give up channel charge to
vbias, and take it back at stop. Fifteen of them lifted vbias by 6.6 mV during an evaluation at tt
on the 27 pF line (schematic converter), against the 1 mV of bias_kick.

Fix: 6.5 fF of MIM units from vbias to enb in each comparator, which returns the same charge at both
edges of en. vbias then moves by under 1 mV at tt in the same run.
