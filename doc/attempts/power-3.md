# Power, attempt 3

Row: power (at most 1.2 mW at tt, 1.8 V, 100 MS/s). The same change mends the crossed corners
where stop never rose (doc/crossed-corners-comparator.md).

## What changed

In a variant of outskew_clockgen, stop is no longer a MIM ramp switched at half the supply. It is
timed by a replica of one comparator side at balance. The variant is not in the netlists: with it
the held bench gives no figure at tt and stop comes before the decision at ss_cold_hv (below). The
replica has:

- half a tail (32/0.5 on vbias) with the comparator's tail and drain switches, an lvt pair device
  and a cascode, enabled by the comparator's own NAND of clkc and inverted stop and released with
  the same delay;
- the sense node carries an outskew_threshold instance at code 0, with X reset to a local copy of
  outskew_bias's reset level and depth;
- the pair's gate sits near tap 1 on a divider from the local switching point (0.73 to 0.85 V over
  the corners), so the replica's tail works with about tap 1's headroom;
- eight inverters stand for the arbiter and set the margin, and a latch holds stop from the
  replica's edge until clkc falls, so the replica can precharge again as soon as stop is up.

The ramp's swing followed vdd and its current the tail, while the sense node falls by the reset
depth over a, so the ramp was 0.76 ns late at tt and never switched at ss_hot and ff_passives_high
(doc/failures/stop-ramp-hot-high-cap.md).

## stop against the latest 1 mV decision

Schematic slices, `signoff sim signoff/outskew.toml decision --corner C` for the locked corners and
`signoff sim signoff/scratch_crossed.toml decision --corner C --schematic` for ss_hot and
ff_passives_high (times from clkc rising).

| Corner | Latest decision (ns) | stop (ns) | Margin (ns) | Before this change |
|---|---|---|---|---|
| tt | 2.650 | 2.779 | 0.129 | stop at 3.407, margin 0.758 |
| slow_cold | 3.221 | 3.327 | 0.105 | stop at 3.599, margin 0.379 |
| fast_hot | 3.243 | 3.353 | 0.110 | stop at 4.440, margin 1.200 |
| ss_hot | 3.987 | 4.322 | 0.336 | no stop |
| ff_passives_high | 3.677 | 3.755 | 0.078 | no stop |

At ss_hot stop comes 0.14 ns before clk rises. The other four crossed corners were read in two
scratch copies of the decision bench: one with the slices' stop held low, for the decisions, and one
with a single evaluation, for stop.

| Corner | Latest decision (ns) | stop (ns) | Margin (ns) |
|---|---|---|---|
| ss_cold_hv | 2.624 | 2.501 | -0.123 |
| ff_cold | 1.868 | 1.884 | 0.016 |
| ff_hot_lv | 3.123 | 3.428 | 0.305 |
| ss_passives_low | 2.703 | 2.877 | 0.174 |

stop therefore follows every locked corner by 0.08 to 0.34 ns, and misses ss_cold_hv, where it
comes 0.12 ns before the decision. The replica's gate is 0.85 V there, 60 mV above tap 1, so its
sense node falls about 0.25 ns faster than tap 1's (doc/failures/stop-replica-gate-level.md).

## Power

`signoff sim signoff/outskew.toml power --corner tt`: 1.919 mW (schematic converter with the routed
encoder's cells, 30 conversions), against 2.01 mW in the clean-clone run of 9d6f09a.

The split from the copy of the power bench with a supply source for each block (`signoff sim
bench/datasheet.toml power_blocks --corner tt`, same netlists):

| Block | Power (mW) |
|---|---|
| Clock generator and clkc line | 0.327 |
| Tail bias | 0.156 |
| Fifteen slices | 1.271 |
| Encoder cells | 0.077 |
| Sampler, n-well only | 0.000 |
| Sum | 1.830 |

The sum is 0.09 mW below the power bench's 1.919 mW, so the split's copy of the converter no
longer follows outskew_adc exactly. It has not been brought up to date yet, and its figures are
read as a split only. The clock generator's own share was not run before this change on the same
bench, so its cost is an estimate: the replica's tail and sense node, the local reset level and the
divider add about 45 uW, and the earlier stop saves about 0.1 mW in the fifteen tails.

## Other rows at tt

- kickback: 1.78 mV peak and 0.41 mV at the next sampling instant (`signoff sim
  signoff/outskew.toml kickback --corner tt`), both met. It was not run on the old stop here.
- held: the run is void. Neither judged comparator flipped between its two conversions, and the
  held node stepped 7.25 mV at clkc, against 2.64 mV with the old stop in the same bench
  (held_drift 2.45 mV). With the sense stage switched off 0.65 ns earlier, the pair's floating
  source starts the next evaluation from another level, and the step at en grows past the 4 mV
  that the bench sets about each tap. This is not mended, and the earlier stop must not land
  until it is.

## What limits the row

The tails now stop 0.13 ns after the latest decision at tt, so little is left in stop's timing.
What remains is the comparators' own charge: each tail carries about 61 uA for about 2.5 ns a
conversion, and each sense node falls about 1 V through about 50 fF, which together take about
0.7 mW by estimate for fifteen comparators before any logic. The clock generator's share is mostly the clkc line
(about 0.65 pF of comparator inputs and wire) and the sampler's phases, which its timing needs.

## Next

- Bring refn to outskew_clockgen for the replica pair's gate, so that the replica's headroom is tap
  1's at every supply and temperature. That mends ss_cold_hv and would allow less margin at tt.
- Turn the threshold inverters' pull-up off at stop rather than at clkc falling (power-1).
- Clamp the sense nodes nearer their switching point, so they swing less than 1 V.
