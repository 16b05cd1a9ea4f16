# Held node drift left the model's transitions high

The first agreement run at tt, on the ratioed inverter (schematic, no mismatch, trim code -1 on
every comparator from the tt search), put the model's transitions 3.4 mV (transition 1) to 10.1 mV
(transition 15) above the converter's, an error_lsb of 0.63 against 0.25. In the same converter
deck, with the input settled, the held node stood 20.6 mV (0.80 V) and 18.6 mV (1.00 V) above the
input 0.5 ns after clk fell, was back at the input by 1 ns and had fallen 40 mV (0.80 V) and 53 mV
(1.00 V) below it by 3 ns. The comparators decided 1.5 to 1.7 ns after clk fell at tt.

On the revised comparator (schematic, no mismatch, every trim code 0 at tt) the model's transitions
lay 2.5 mV (transition 1) to 12.8 mV (transition 14) above the converter's, an error_lsb of 0.80.
The held-node mean gave the sampler a gain of 0.969 and an offset of 23.6 mV.

The model reduces the held node to one value, its mean from 0.5 ns after clk falls to the median
decision time, and the comparators are characterised with their inputs driven through 1 kOhm from
steady sources. Neither sees the held node move while the sense stages integrate, and in the
converter the comparators trip as if their input were higher, more so at the top of the window.

Not fixed here. The held node has to stay flat until the comparators have decided, as the held_drift
row asks, and one held value would then describe it. Until then the averaging window is a choice of
the model that moves error_lsb.
