# Ramp conversion, attempt 4

Rows: conversion_tt, monotonic and transition_offset.

## Where the reversals at tt come from

We ran a copy of the ramp bench that also saved the held node, vbias and, for every comparator, sin,
sref, ain, aref and its tap (not committed), with `signoff sim` at tt on main's netlists,
schematic. Its figures match the whole run's: 4 reversals, no missing code, transition offset
5 mV (transitions 1 and 2 at +1 mV, 3 to 7 at -1 mV, 8 to 11 and 15 at -3 mV, 12 to 14 at
-5 mV), INL 0.31 LSB.

The four reversals are on comparators 2, 7, 8 and 12, each a single flip within a few millivolts
below its tap:

| Comparator | Held value against the tap at the sample (mV) | dk |
|---|---|---|
| 2 | -5.9, -3.9, -1.9, +0.1, +2.1 | 0, 1, 0, 0, 1 |
| 7 | -5.5, -3.5, -1.5, +0.5 | 0, 1, 0, 1 |
| 8 | -7.4, -5.4, -3.4, -1.4 | 0, 1, 0, 1 |
| 12 | -6.9, -4.9, -2.9, -0.9 | 1, 1, 0, 1 |

Two effects meet there.

- The order of the sense nodes turns over during the discharge. For comparator 2 with the held value
  3.9 mV below its tap, sin led sref by 38 ps at 1.2 V and trailed it by 40 ps at 0.6 V. Between
  0.5 ns after clkc and the threshold-inverter edges the held node falls by about 12 mV against
  the tap (doc/attempts/held_drift-1.md), so the vin side starts fast and ends slow. Near the trip
  point the discharge's early and late parts pull the two threshold edges opposite ways.
- The threshold edges that reach the arbiter are then a few tens of picoseconds apart, and at the
  ramp's integration settings the simulator does not keep their order through the arbiter's input
  buffers. A replay of comparator 8's steps (a 13-conversion staircase from 0.884 V, same netlists,
  step limit 0.1 ns and default reltol as in the ramp) turned ain and aref 45 ps apart into setin
  and setref 6 ps apart, 17 ps into 2.4 ps and -37 ps into -5 ps, while 177 ps stayed 195 ps, and
  comparator 8 flipped at -1.4 mV where the ramp had flipped it at -3.4 mV. The same replay with
  reltol at 1e-4 kept the order through the buffers (19 ps became 22 ps, -9 ps became -6 ps) and
  switched comparator 8 once, between -5.4 and -3.4 mV, with no flip. It did so with the 0.1 ns
  step limit and with a 20 ps limit alike, within 0.2 ps, and so did the replay with 20 ps steps at
  the default reltol.

Comparator 8's reversal at tt is therefore an integration error of the ramp's settings on edges
that the held node's fall has brought close together, not a decision of the circuit. The other
three show the same pattern (a single flip a few millivolts below the tap, threshold edges within
about 45 ps), but only comparator 8 was replayed. The held node's fall stays real and sets
the transition offsets (comparator 8 switches about 4.4 mV below its tap in the finer replay).

Runs: the saved-node ramp and the replays are decks that were not committed, run with `signoff sim`
at tt on a scratch configuration, schematic.

## Change

The netlists of doc/attempts/held_drift-3.md: 3.0 pF hold and balance capacitors and the 2/0.15 clkb
pull-down.

## Figures

Ramp bench at tt, `signoff sim signoff/outskew.toml ramp --corner tt`, schematic, on a copy of the
tree with these netlists, beside the saved-node copy of the ramp on main's netlists:

| Figure | main | held_drift-3 netlists |
|---|---|---|
| reversals (code_errors) | 4 | 2 |
| missing codes | 0 | 0 |
| transition offset (mV) | 5 | 5 |
| offset of transition 8 (mV) | -3 | +1 |
| DNL, INL (LSB) | 0.125, 0.31 | 0.25, 0.31 |
| error of the first conversion after the full-window step (mV) | 80 | 144 |
| settled error of that step (mV) | 3.8 | 17.3 |
| mean input current (uA) | 0.23 | 0.41 |
| capture, clock stop, encoder, out of window errors | 0 | 0 |

The two reversals are on comparators 11 and 15 (codes 11, 11, 10, 10, 11 and 15, 14, 14, 15).

Other rows on the same copy (`signoff sim signoff/outskew.toml BENCH --corner CORNER`, schematic):

| Row | main | held_drift-3 netlists |
|---|---|---|
| decision at slow_cold (ns) | 1.71 | 1.71 |
| decision at fast_hot (ns) | 3.32 | 3.33 |
| kickback peak at tt (mV) | 3.07 | 3.02 |
| kickback settled at tt (mV) | 0.36 (worst corner) | 0.29 |
| power at tt (mW) | 1.10 | 1.12 |

## Outcome

Not adopted, and netlist/ stays as on main. The change passes the tests we set for adoption (held
bench better at all three corners, fewer reversals at tt, the met rows met), but:

- the fall in reversals from 4 to 2 is within what the integration error alone produces, as the
  replay above shows, so it is no evidence that the circuit orders its decisions better;
- the sampler keeps much more of the previous sample. The settled error after the full-window step
  grew from 3.8 to 17.3 mV (over 1 LSB) and the mean input current from 0.23 to 0.41 uA, against a
  track time constant of 1.8 to 3.2 ns in the design;
- held_drift still misses at fast_hot (2.19 mV), and the ramp was run at tt only, so slow_cold and
  fast_hot reversals on these netlists are not known.

Next: run the ramp, or at least the replay of each reversal, with reltol at 1e-4 or 20 ps steps
(doc/failures/arbiter-edges-reltol.md, doc/failures/trip-point-step-tolerance.md) before judging
reversals again, and look for a change that keeps the drains and tails still until the decision
rather than one that adds capacitance.
