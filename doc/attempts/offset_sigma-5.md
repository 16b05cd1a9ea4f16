# Offset sigma, attempt 5

Rows: offset_sigma (at most 5.0 mV at 1.62 V, 30 samples). Offset sources of the comparator (Dominant
devices) found that the input pair had been sized with the threshold mismatch of nfet_01v8
(3.356 mV um), not that of nfet_01v8_lvt (5.456 mV um), so the pair alone gives about 4.3 mV.

What changed:

- Input pair (xpairin, xpairref) from 5.4/0.6 to 7.74/0.86, 6.66 um2 a device at the same W/L of 9,
  so the current at an I/gm of 80 mV is kept. By the kit's expression the pair falls from 4.29 mV to
  2.99 mV.
- Bias replica devices (xrephi1 to xrephi4, xreplo1 to xreplo4) to the same 7.74/0.86, so they stay
  copies of the pair's device.
- Kick neutralisation dummies (xneutin, xneutref) from 2.0/0.9 to 4.1/0.9, scaled with the pair's
  gate area (2.05 times).
- Drain and source areas and perimeters follow the widths as before (drain 0.29 um long, shared
  source 0.15 um). The noise bench's copy of the pair follows the comparator.

The change was not taken into the netlists, because of the figures below.

## Figures

All figures are schematic, at tt and 1.62 V, with the row's fixed seeds.

| Run | Command | Result |
|---|---|---|
| Offset, 30 samples | `signoff sim signoff/outskew.toml offset --corner tt -j 2` | sigma 5.24 mV (main 5.01 mV), mean -5.01 mV |
| Offset without mismatch | `signoff sim signoff/scratch_off5.toml offset --corner tt --samples 0 --at vdd=1.62 -j 1` | -4.96 mV (main -1.05 mV, from Offset sources of the comparator) |
| Kickback | `signoff sim signoff/outskew.toml kickback --corner tt -j 1` | peak 6.38 mV, settled 0.62 mV (main 3.07 mV and 0.28 mV, same command on main) |

The scratch configuration holds only `include = "signoff/outskew.toml"`, so that the run kept its own
folder beside the 30-sample run. Main's kickback and main's 30 samples below were run with the same
commands on an export of main, and reproduce the 5.01 mV of the last whole run.

To see which part moved, the offset bench was run on two copies of the netlists in which mult=10000
suppresses the threshold mismatch of all devices but a group, as in Offset sources of the comparator
(Method). The copies were made by a short script and are not kept. Main's figures in this table are
from that note (Results at tt), the second as the sum of the other groups' variances.

| Group drawing (10 samples) | Command | Sigma (mV) | Main (mV) |
|---|---|---|---|
| Input pair alone | `signoff sim signoff/outskew.toml offset --corner tt --samples 10 -j 1` | 2.71 | 3.92 |
| Every device but the pair | `signoff sim signoff/outskew.toml offset --corner tt --samples 10 -j 2` | 3.92 | about 2.1 |

Per-sample trip points at tt (mV), the first two columns from the 30-sample runs and the last two
from the group runs above.

| Sample | Main, 5.4/0.6 pair | 7.74/0.86 pair | Pair alone | All but the pair |
|---|---|---|---|---|
| 1 | 1.52 | -2.30 | -3.48 | -3.79 |
| 2 | -0.20 | -1.21 | -6.52 | 0.43 |
| 3 | -1.99 | -1.99 | -7.07 | 0.35 |
| 4 | -7.38 | -11.76 | -8.16 | -8.71 |
| 5 | -3.24 | -10.20 | -3.71 | -11.52 |
| 6 | 3.01 | -4.18 | -1.13 | -7.93 |
| 7 | 0.90 | -1.91 | -4.80 | -2.15 |
| 8 | -5.66 | -8.71 | -7.54 | -6.45 |
| 9 | 5.20 | -1.91 | -0.04 | -6.84 |
| 10 | -0.04 | -4.88 | -4.18 | -5.66 |
| 11 | 2.46 | -4.65 |  |  |
| 12 | -1.68 | -3.09 |  |  |
| 13 | 8.40 | 6.84 |  |  |
| 14 | -3.79 | -6.60 |  |  |
| 15 | 4.57 | -1.84 |  |  |
| 16 | -6.13 | -10.12 |  |  |
| 17 | -7.15 | -13.79 |  |  |
| 18 | -0.27 | -5.66 |  |  |
| 19 | -8.63 | -8.95 |  |  |
| 20 | -2.93 | -5.27 |  |  |
| 21 | 0.74 | -1.68 |  |  |
| 22 | -1.29 | -8.16 |  |  |
| 23 | 6.84 | 4.88 |  |  |
| 24 | 3.32 | -1.29 |  |  |
| 25 | -14.57 | -19.49 |  |  |
| 26 | 2.38 | -6.52 |  |  |
| 27 | -2.77 | -5.27 |  |  |
| 28 | 4.73 | 1.13 |  |  |
| 29 | -3.63 | -5.74 |  |  |
| 30 | 1.76 | -5.82 |  |  |
| Mean | -0.85 | -5.01 | -4.66 | -5.23 |
| Sigma | 5.01 | 5.24 | 2.71 | 3.92 |

Outcome: the pair's own part fell as the kit's expression predicts, from 3.92 to 2.71 mV over the
same ten samples, but the sigma over 30 samples rose from 5.01 to 5.24 mV, because the devices after
the pair now refer almost twice as much offset to the input (3.92 mV against about 2.1 mV). The trip
point without mismatch also moved by -3.9 mV, and the kick on the ladder doubled, so kickback_peak
and kickback_settled, met on main, are missed. The bench drives vin through 1 kOhm and vref from a
source, so a larger kick on vin alone would move the trip point in this way, which suggests that the
dummies scaled by gate area do not take back the larger pair's kick. That explanation was not checked
by a run.

The row stays open at main's figures. The attempt stopped at tt because the sigma there did not fall,
so offset at slow_cold and fast_hot, decision at slow_cold and fast_hot and the bias bench were not
run on this change. A larger pair needs a kick neutralisation that cancels the evaluation-phase kick
on vin, not only the step at clkc, before its offset can be judged.
