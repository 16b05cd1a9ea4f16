# Decision runs fell back to a transient operating point

The middle nodes of the threshold blocks' series MIM pairs have no DC path. Every run's operating
point failed gmin and source stepping and fell back to a transient operating point, which at
fast_hot took about 3 CPU minutes a run, so the decision bench would not finish in its time.

Fix: the decision, memory and held decks set rshunt to 1e12, which gives those nodes a DC path of
1 TOhm. The operating point then converges by gmin stepping.
