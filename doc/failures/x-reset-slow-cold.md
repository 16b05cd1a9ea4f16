# X reset too weak at slow_cold

The reset switch of X was a 1/0.15 regular PMOS on clkc. At slow_cold, 1.62 V and -40 C, X and
vreset sit near 0.85 V, so the PMOS has about 0.85 V of gate drive against a threshold of about the
same size. A scratch deck that changes the trim code in a paused transient (bench/dev/codestep.sp,
tap 8, schematic) showed X 0.10 V above vreset on one side and 0.10 V below it on the other after
the change, with 76 nA through the PMOS and 1.5 nA through a regular NMOS beside it. X came back by
about 1.5 mV a period, so every probe for about 80 periods saw a different reset level.

The kick comes from the trim units, whose far plates now move between the sense node (at vdd in
precharge) and vss when a pin changes. In normal operation the code is static and X returns to its
reset level by charge conservation, so the switch only corrects small errors, which is also why the
weakness did not show before.

Fix: a transmission gate of lvt devices, 4/0.35 PMOS on clkc and 1/0.15 NMOS on clkcb. The error
after a code change is then 12.6 mV at the first conversion, 1.2 mV at the second and under 0.2 mV
at the third, and the trim bench lets two conversions pass after every code change.
