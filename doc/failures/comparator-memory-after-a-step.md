# Trip points that follow the last input and code

The characterisation deck searches the fifteen comparators one probe a clock period in one
transient, which needs a comparator that keeps nothing of its last conversion. The third
comparator's first cut keeps part of it. In the deck at tt (schematic, mismatch samples 1 and 2), a
comparator left at a fixed input after its search had moved it by 4 to 16 mV read a time difference
t(aref) - t(ain) 9 to 37 ps beyond its settled value in the first conversion, about 9% of the step
referred to the input through 25 ps/mV, and about a third of that in the next. The input overshoots
rather than lags. After a trim code change of 2 to 7 codes with a step of 5 to 16 mV, the first
conversion read 25 to 74 ps (1 to 3 mV) off and the second up to 17 ps, and comparator 4 decided
0, 0, 0, 1, 1, 1, 1 and 0 at one input and code.

The memory row allows 0.25 mV after conversions at both ends of the window, 128 mV either side of a
tap, so 9% of such a step is some 40 times the limit. The sense stage's pair drains and source float
in precharge and are the likely holders.

Not fixed here. The characterisation does not use the decision of the first conversion after a
code change or of the first conversion of a deck, and its searches move the input by under 1 mV a
probe once they are near the trip point, where 9% is under 0.1 mV. The step read still sees about a
third of the code change's error.
