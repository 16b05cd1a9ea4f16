# Decisions at clk rising at slow_cold

The characterisation reads every dk 0.1 ns after clk rises, where the encoder registers them. At
slow_cold without mismatch, with every comparator 1 mV above its tap, clkc rose 0.55 ns after clk
fell, both threshold edges came at 3.74 to 3.75 ns, stop at 4.35 ns and clk rose at 5.05 ns
(schematic, first cut of the third comparator). With mismatch, in the linearity bench's two samples
(`linearity --corner slow_cold --samples 2`), dk settled 4.3 to 5.0 ns after clk fell for most
comparators, and 5.3 to 6.5 ns after it or not at all for 2 of the 15 in sample 1 and 6 in sample 2.
On sample 2, comparator 2 at code -5 showed no pair of threshold edges within the half-period at any
input from 0.758 to 0.805 V.

A decision that settles after clk rises belongs to the next conversion in the encoder's register
and in the characterisation's reading. The model draws such a comparator's bit at random, which by
itself puts DNL and INL above 2 LSB. The decision row allows 4.0 ns from clkc at slow_cold.

Not fixed here. The sense stage and the arbiter's timing at slow_cold are being sized.
