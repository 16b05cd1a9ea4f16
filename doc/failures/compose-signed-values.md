# Signed values lost in an ngspice compose

The decision bench first listed its four input offsets with `compose offsets values 0.001 -0.001
0.003 -0.003`. ngspice read the list as an expression, so the vector held two zeros, every run sat on
the trip point, the decision measures found no edge and the time gain came out below 1 ps/mV. A
one-resistor deck gives the same with `1 -1 3 -3`. The bench now sets each element with its own
`let`.
