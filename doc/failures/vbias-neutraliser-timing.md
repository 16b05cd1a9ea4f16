# vbias neutraliser out of step with the tails

The 6.5 fF from vbias to enb in each comparator returns the tail's gate charge to within 3 % over
the fifteen slices, but not at the same time. enb falls one gate delay before en, while the tail's
drain rises with en, so vbias first dips by 5.1 mV at tt. At stop enb returns its charge in about
0.1 ns, while the tail takes its charge back only as its drain falls below about 100 mV, 0.2 to
0.5 ns later, so vbias rises by 4 mV. The bias bench reads 4.9, 6.3 and 8.1 mV at tt, slow_cold and
fast_hot against 1 mV.

Fix, not yet applied: each tail's gate and its neutraliser on a local node fed from vbias through
11 kOhm with 0.9 pF at the node, which brought the kick to 0.11 mV on the bias bench at tt with an
85 ns start-up. Because the tail's charge follows the tap, each local node then steps by its own
amount and tap 1's tail current drops, which spreads the time gain at slow_cold (bias_kick-2).
