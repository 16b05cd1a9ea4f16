# A co-simulation that never started left code at zero

In a trial deck of the encoder behind bridges, d_cosim was pointed at a compiled image that did not
exist. ngspice printed that vvp could not open the file and that the instance's input and output
counts were 17/0 and 4/0, then ran the whole transient with every code bit held at zero and exited
with status 0. An RTL that fails to compile would do the same, and the ramp would report a converter
with fifteen missing codes rather than a bench that did not run.

bench/ramp_post.py now reads the run's log first and stops with an error on the lines that mark a
co-simulation that did not start (the image not opened, mismatched port counts, the shim or the
library not loaded). Its tests hold a log of each kind.
