# Offset sigma, attempt 3

Rows: offset_sigma (at most 5.0 mV at 1.62 V, 30 samples). Attempts 1 and 2 are the two comparator
revisions (doc/attempts/comparator-revision-1.md, about 8 mV with the ratioed inverter, and
doc/attempts/comparator-revision-2.md, 5.01, 6.68 and 4.57 mV at tt, slow_cold and fast_hot with
the pull-up limit).

What changed: every 0.42/2 PMOS unit of the threshold inverters' pull-up limit, the comparator's
pbias diode and both centre units went to 0.42/4, so the units carry the same current at a higher
overdrive with twice the gate area. By estimate (comparator-revision-2.md), the units' current
mismatch was the second source of offset after the input pair, and this should have halved it.

Figures (schematic, `signoff sim signoff/outskew.toml offset --corner tt --samples 10`, 1.62 V, on
main's netlists and on a copy with the longer units, same seeds):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | Sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/2 units (mV) | 1.55 | -0.17 | -1.98 | -7.41 | -3.27 | 3.00 | 0.87 | -5.63 | 5.22 | -0.01 | 3.87 |
| 0.42/4 units (mV) | 0.26 | -1.49 | -2.94 | -8.58 | -3.94 | 2.14 | 0.03 | -6.90 | 4.11 | -1.40 | 3.89 |

The threshold inverter's DC bench at tt (`signoff sim ... trim_inverter --corner tt`) gave a
switching point of 0.674 V at the centre code and inverter steps of 3.7 to 13.0 mV, against 0.727 V
and 2.6 to 13.1 mV with the 0.42/2 units.

Outcome: every sample moved by about the same amount (-0.9 to -1.4 mV), and the spread did not
change, so the limit units' mismatch is not where the sigma comes from, and the estimate in attempt
2 was wrong. The change was not taken into the netlists. The first ten samples of the 30 read
3.87 mV against 5.01 mV for all 30, which is the scatter of a short run. What remains to be found
is the source of the 4.3 mV that the pair's estimated 2.6 mV leaves (the drain switches, the arbiter's input
inverters and the pull-down devices are the candidates); no run has separated them yet.
