# Edge-time zero off the trip point

The searches of the characterisation were meant to end where a secant on the time difference
t(aref) - t(ain) between the two threshold inverters' edges stopped moving. In a deck of fifteen
slices at tt (schematic, mismatch seeds 1 and 2, trim at centre code), the difference rose by
13 to 24 ps a millivolt and stayed within 1 to 4 ps of a straight line over 10 mV either side of the
trip point. Its zero, however, was not where the arbiter's decision changed. Against brackets of
1 mV from bisection, the trip points lay between 1.35 mV below and 1.29 mV above the zeros, and
differently for every comparator. A search that stopped on the secant would therefore have put some
trip points more than 1 mV from where the comparator decides.

The offset is the arbiter's own offset in time, together with the different slopes of the two
inverter edges at half the supply, where the difference is read. Both carry mismatch.

The searches now use the zero only to place their probes. Every trip point still ends between two
decisions no more than 0.75 mV apart, and each probe's decision narrows that bracket, so a poor
zero costs conversions and never moves a result. The offset also changes with the trim code (by
4 mV over five codes on one comparator at tt) and with the corner (up to 10.6 mV at slow_cold), so
it is not carried from one search to the next. Only the transistor converter's search, at the
codes and corner of the characterisation, aims at the zero plus the offset found there.

In the third comparator's first cut, on mismatch sample 1, the decisions lay up to 2.2 mV from the
zeros at tt and 5.9 to 10.8 mV at slow_cold in two runs at slightly different codes, where the time
difference at the trip point reached 140 ps. The searches treat the zero the same way: it places the first probes, and once a decision
falls on the wrong side of it the search steps out from the decision and halves.
