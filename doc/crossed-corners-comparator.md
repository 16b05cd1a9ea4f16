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
