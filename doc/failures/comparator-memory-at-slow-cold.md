# Comparator decision that follows the last one at slow_cold

In the third linearity sample at slow_cold (schematic characterisation, seed 3, 1.62 V), comparator
13 at trim code 2 was bracketed between two decisions 0.24 mV apart. Held at the top of that
bracket while the others were searched, it read high, low, high, low in four conversions in a row.
After the lead conversion 20 mV below its trip point it read low at 1 mV and at 3 mV above the
bracket, so none of the four timed conversions gave it an edge. Its decision time was written as
never, the model drew its bit at random, and the sample's DNL and INL came out at 4.4 LSB.

The comparator's decision at slow_cold depends on its own last decisions by more than 3 mV. Which
node keeps the trace (the arbiter's stack, the hold latch or the sense nodes through the precharge)
has not been found. Not fixed here. The linearity bench lists such a comparator as undecided.
