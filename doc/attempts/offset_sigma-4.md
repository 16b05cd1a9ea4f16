# Offset sigma, attempt 4

Rows: offset_sigma (at most 5.0 mV at 1.62 V, 30 samples).

What changed: the first inverter of each of the arbiter's two input buffers went from 1.26/0.15 and
0.63/0.15 to 2.52/0.3 and 1.26/0.3, four times the gate area at the same ratio. The threshold
inverters' outputs rise at about 1 V/ns into these inverters, so by estimate (not a run) a 10 mV
mismatch of their switching thresholds is about 10 ps, or 2 mV at the input with the time gain on
tap 8. The limit units are as on main (0.42/2, see attempt 3).

Figures (schematic, `signoff sim signoff/outskew.toml offset --corner tt --samples 10`, 1.62 V, same
seeds as attempt 3):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | Sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| main (mV) | 1.55 | -0.17 | -1.98 | -7.41 | -3.27 | 3.00 | 0.87 | -5.63 | 5.22 | -0.01 | 3.87 |
| larger first buffer (mV) | 1.16 | -1.85 | -1.38 | -8.80 | -3.19 | 3.37 | 1.63 | -7.10 | 4.62 | -0.87 | 4.29 |

Outcome: the samples moved by up to 1.7 mV either way and the spread did not fall, so the input
buffers' thresholds are not the main source either. Samples 4 and 8 stand out in every variant run
(attempts 3 and 4), which points at a device that neither change touched: the input pair, the drain
switches or the threshold inverters' pull-down and input devices. The change was not taken into the
netlists. With four attempts on record and no source isolated, the row stays open at its best
30-sample figures, 5.01 mV at tt, 6.51 mV at slow_cold and 4.57 mV at fast_hot in the last whole run.
