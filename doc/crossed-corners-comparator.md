# Crossed corners: third comparator and converter

The locked corners pair slow devices with cold and low supply, and fast devices with hot and high
supply. We ran the comparator's shortest bench (decision: taps 1, 8 and 15, trip point by bisection,
then 1 mV either side) and the converter's shortest (kickback: fifteen schematic slices on the ladder,
the held node read at its peak and at the next sampling instant) once more, outside CI, at the
crossings that the specification's ranges allow. The corners were added in a scratch configuration
that includes signoff/outskew.toml (`signoff sim signoff/scratch_crossed.toml BENCH --corner NAME
--schematic`), on the schematic netlists of commit 7740a77.

| Corner | Process | vdd (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -40 | high |
| ss_hot | ss | 1.62 | 125 | high |
| ff_hot_lv | ff | 1.62 | 125 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_passives_low | ss | 1.62 | -40 | low |
| ff_passives_high | ff | 1.98 | 125 | high |

## Comparator

| Corner | Decision at 1 mV (ns) | Time gain, taps 1 / 8 / 15 (ps/mV) | Spread | stop after the decision (ns) |
|---|---|---|---|---|
| ss_cold_hv | 1.88 | 6.07 / 5.37 / 5.33 | 8.5 % | 0.97 |
| ss_hot | 2.88 | 16.3 / 14.7 / 12.2 | 15.2 % | no stop in the evaluation |
| ff_hot_lv | 2.10 | 12.9 / 11.6 / 8.9 | 20.1 % | 2.06 |
| ff_cold | 1.31 | 4.8 / 4.4 / 4.3 | 6.6 % | 0.85 |
| ss_passives_low | 2.21 | 5.2 / 4.5 / 4.0 | 13.1 % | 1.04 |
| ff_passives_high | 2.38 | 15.7 / 14.6 / 13.6 | 7.4 % | no stop in the evaluation |

Every comparator decides 1 mV within 2.9 ns, well inside the 4 ns of the row. Three things miss:

- stop never rises before clk at ss_hot and ff_passives_high, the two hot corners with the kit's
  high capacitor. The clock generator's ramp is a MIM capacitor discharged by a current mirrored
  from vbias, and with I/gm held the tail current, and with it the ramp current, is lowest when hot,
  and the high capacitor corner enlarges the ramp's MIM capacitor. The sense stages then stay on
  until clkc falls, which costs power but not the decision. The decision bench reads stop's delay,
  so at those corners it gives no figure and signoff voids the run.
- The time gain falls below 5 ps/mV at ff_cold (4.3 on tap 15) and ss_passives_low (4.0): both are
  cold, where the tail current for a given I/gm is highest and the integration shortest.
- The spread over the three taps reaches 20 % at ff_hot_lv and 15.2 % at ss_hot, from tap 15's lower
  gain at the low supply.

The time gain and its spread are the same terms that miss at slow_cold (doc/attempts/time_gain-2.md),
and stop's timing is the next change of the clock generator. The three cases stay on
signoff/pending until they are mended.

## Converter

| Corner | Kickback peak (mV) | Kickback at the next sampling instant (mV) |
|---|---|---|
| ss_cold_hv | 2.05 | 0.48 |
| ss_hot | 2.36 | 0.44 |
| ff_hot_lv | 1.77 | 0.34 |
| ff_cold | 1.32 | 0.39 |
| ss_passives_low | 1.22 | 0.38 |
| ff_passives_high | 2.27 | 0.44 |

Both kickback rows are met at every crossing (4 mV and 0.5 mV), with the least margin on the settled
figure at ss_cold_hv.

## Present netlists

We ran the same two benches again at the six crossings on the netlists of commit 674d4c4, with the
switched trim units and the NAND enable (`signoff sim signoff/scratch_crossed.toml decision kickback
--corner ... --schematic`, schematic).

| Corner | Decision at 1 mV (ns) | Time gain, taps 1 / 8 / 15 (ps/mV) | Spread | Kickback peak (mV) | Kickback at the next sampling instant (mV) |
|---|---|---|---|---|---|
| ss_cold_hv | 2.63 | 10.9 / 9.3 / 9.3 | 11.1 % | 2.04 | 0.49 |
| ss_hot | 3.98 | 31.0 / 28.6 / 24.1 | 13.5 % | 2.51 | 0.45 |
| ff_hot_lv | 3.13 | 26.3 / 24.3 / 19.9 | 15.2 % | 1.80 | 0.34 |
| ff_cold | 1.87 | 8.8 / 8.6 / 8.9 | 1.9 % | 1.56 | 0.39 |
| ss_passives_low | 2.71 | 10.0 / 8.7 / 8.1 | 12.0 % | 1.10 | 0.39 |
| ff_passives_high | 3.67 | 29.1 / 27.5 / 26.1 | 5.4 % | 2.48 | 0.45 |

- The time gain now stays above 8 ps/mV at every crossing, so ff_cold and ss_passives_low pass.
- The spread misses at ff_hot_lv by a hair (15.2 % against 15 %), from tap 15's lower gain at the low
  supply, as before.
- stop still does not rise before clk at ss_hot and ff_passives_high, so the decision bench's runs
  there are void. The decisions themselves come within 4 ns (3.98 and 3.67 ns). A stop timed by a
  replica comparator side mended both in a variant of the clock generator, which is not kept
  (doc/attempts/power-3.md).
- Both kickback rows are met at every crossing.

## Netlists in drawn width bins

We ran the decision, kickback, arbiter and clock generator benches again at the six crossings on
the netlists of f0a7ebf, whose devices take the width bins of their drawn fingers and whose stop
ramp draws its current through four of the tails' 4/0.5 fingers (`signoff sim` of a scratch
configuration that includes signoff/outskew.toml, `--schematic`). The kickback run at ss_cold_hv
was killed once for lack of memory beside other runs and ran again alone.

| Corner | Decision at 1 mV (ns) | stop after clkc (ns) | stop after the decision (ns) | Time gain, taps 1 / 8 / 15 (ps/mV) | Spread | Kickback peak (mV) | Kickback at the next sampling instant (mV) | Arbiter preference / memory (ps) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 2.85 | 2.93 | 0.09 | 11.5 / 9.9 / 10.0 | 9.8 % | 1.81 | 0.47 | 0.002 / 0.009 |
| ss_hot | 4.03 | none before clkc falls | | 31.9 / 29.6 / 25.0 | 13.3 % | 2.37 | 0.45 | 0 / 0.018 |
| ff_hot_lv | 3.15 | 4.23 | 1.07 | 26.8 / 24.8 / 19.9 | 16.4 % | 1.79 | 0.34 | 0.001 / 0.003 |
| ff_cold | 1.97 | 2.23 | 0.26 | 9.4 / 9.0 / 9.2 | 2.1 % | 1.81 | 0.40 | 0 / 0.004 |
| ss_passives_low | 2.87 | 3.32 | 0.45 | 10.6 / 9.3 / 8.3 | 12.7 % | 1.27 | 0.38 | 0.001 / 0.114 |
| ff_passives_high | 3.70 | none before clkc falls | | 29.7 / 28.2 / 26.8 | 5.1 % | 2.41 | 0.43 | 0 / 0.003 |

The clock generator's own bench gives stop 5.87 ns after clkc at ss_hot, past clkc's fall, and
none at ff_passives_high, and a non-overlap of 0.18 to 0.38 ns at every crossing.

- stop still misses the evaluation at ss_hot and ff_passives_high, so the decision bench's runs
  there are void.
- At ss_hot the decision at 1 mV now takes 4.03 ns, over the 4 ns of the row, against 3.98 ns on
  the netlists of 674d4c4. The tail current for the held I/gm is lowest there.
- The time gain's spread is 16.4 % at ff_hot_lv, from tap 15's lower gain at the low supply.
- At ss_cold_hv stop comes only 0.09 ns after the last decision, against 0.13 ns at slow_cold.
- Both kickback rows and the arbiter's rows are met at every crossing.

The three misses stay on signoff/pending.
