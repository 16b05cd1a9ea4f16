# Control vectors lost after the next run

In the decision bench the loop counter and the result vectors were first made after the bisection's
runs. Each `run` makes a new current plot, so after the next run the names no longer resolved and
every index failed with "no such variable". The same hit the bias bench, whose transient figures
were gone once the loop-gain `ac` ran. Vectors that must outlive a run are now made at the top of
the control block, before the first run, and the bias bench prints its transient figures before the
`ac`.
