# Threshold inverter too weak at slow_cold

With the inverter lengthened for matching (1.26/0.5 and 5.04/0.5, pull-up enable 2.52/0.15), the
trim steps at tt are 2.17 to 2.35 mV on taps 1, 8 and 15, but at slow_cold the trim bench lost
every trip point to the ends of its +-100 mV window (schematic). A probe of one comparator on tap 8
at slow_cold shows why. The inverter switches near 0.62 V, where both of its devices sit close to
threshold. X passes that level 1.7 ns after clkc rises and stops at 0.46 V when S reaches its
clamp, but the inverter output first dips 0.1 V below ground through the gate-drain capacitance and
then rises at only 0.5 V/ns. Both edges reach mid-rail after stop and close to clk rising, so the
decision is not made in the evaluation.

Not fixed yet. The inverter needs more drive at slow_cold for the same gate area, so a shorter
channel with a wider device, or a higher switching point (a stronger pull-up), while its current
with X at the bottom of its swing stays small at tt and fast_hot, where the pull-down is then on.
