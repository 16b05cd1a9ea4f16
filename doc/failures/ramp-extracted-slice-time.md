# The ramp outgrew its time limit with the drawn slice

A 450 ns version of the ramp at tt (twelve ramp steps and the tail) did not finish within signoff's
30 minutes, with the encoder in it and without. The converter's benches now take the slice from its
drawing, and each extracted slice brings 297 devices and 464 capacitors into the deck, fifteen times.
A 62 ns run with rusage showed where the time goes (`signoff sim` at tt, one thread):

| Deck | Parsing | Operating point | Transient | Transient iterations | Total |
|---|---|---|---|---|---|
| ramp without the encoder | 29 s | 297 s | 311 s | 3,754 | 636 s |
| ramp with the encoder's RTL in Icarus | 30 s | 300 s | 316 s | 3,816 | 646 s |

The operating point needs source stepping after both gmin methods fail, and each Newton iteration of
the transient takes about 83 ms, so a conversion costs about 50 s against 6 s for the schematic
first cut. The co-simulated encoder adds under 2 %. The whole ramp, 186 clock periods, takes about
2.7 hours a corner, beyond the bench's 60 minutes.

We ran the ramp with the encoder from a scratch configuration whose patience allows the longer run.
The bench's own limit and the ramp's length were left as they are, because both follow from the
drawn slice rather than the encoder, and the README's speed section gives the measured times.
