# Inner nets of an extracted slice under the converter

The held bench read the threshold edges as v(xadc.xslice8.xcomp.ain). With the slice's layout key
in the converter's configuration the slice is the extracted netlist, where that net is named
xcomp_ain, and signoff maps inner names only for cells that the deck instantiates itself, not under
outskew_adc, which the deck includes. Every measure failed.

Fix: the bench reads the decision at the slice's port (d8, d1) and ends its window 0.5 ns after it,
which is later than the threshold edges by the arbiter's delay.
