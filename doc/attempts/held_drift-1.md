# Held-node drift, attempt 1

Rows: held_drift (own row, at most 2.0 mV), with conversion_tt, monotonic and transition_offset
alongside.

## Where the held node moves

We saved the held node, clkc, vbias and, for each of the fifteen comparators, sin, sref, ain, aref,
tail, din, dref and clkb in a copy of the held bench (not committed), and ran it with `signoff sim`
at tt, slow_cold and fast_hot on main's netlists, schematic. The held bench's own figures were
unchanged by the extra saves (2.98, 2.93 and 4.47 mV).

The held node at tt, against its value 0.5 ns after clkc rises, input 4 mV above tap 8:

| Time after clkc (ns) | 0 | 0.25 | 0.5 | 0.75 | 1.0 | 1.25 | 1.5 | 2.0 | 3.0 |
|---|---|---|---|---|---|---|---|---|---|
| Held node (mV) | +5.0 | +6.2 | 0 | -0.9 | -3.4 | -9.8 | -16.2 | -35.4 | -47.5 |

The movement has three parts:

- As clkc rises, the drains jump from ground to 0.7 to 0.9 V at tt (0.4 to 0.55 V at slow_cold, 1.0
  to 1.2 V at fast_hot) and the tails to 0.2 to 0.4 V. The clkb dummies take the pairs' channel
  charge back, but clkb falls later than the drains rise, so for the first 0.3 to 0.5 ns the held
  node stands 5 to 6 mV high at tt and 10 to 14 mV high at slow_cold.
- During evaluation every drain and tail returns to ground and the pairs take their channel charge
  back, while the dummies keep theirs. The held node ends 47 mV (tt), 30 mV (slow_cold) and 50 mV
  (fast_hot) below its value at 0.5 ns.
- Inside the bench's window the drains of the comparators far below the input fall with their
  sense nodes once these pass below the drain switch's source, and couple through the gate-drain
  overlap (a few femtofarads a pair). The tails of the comparators far above the input drop by
  about 0.1 V when their reference side empties, and couple through the gate-source capacitance.
  At fast_hot the window is 1.3 ns long at tap 1, which is why that corner reads worst.

The bench closes its window where the sense nodes of the comparator on the tap cross half the
supply. The threshold inverters of that comparator switch 0.6 to 1.0 ns later, and there the held
node is already 12 to 14 mV (tt), 10 to 20 mV (slow_cold) and 14 to 17 mV (fast_hot) below its value
at 0.5 ns. The row's figure therefore understates what the arbiters see. We left the bench as it is
and note it here.

## Change

The hold capacitor went from 1.5 to 3.0 pF (two 27.2 by 27.2 um MIM units), with the input balance
capacitor likewise, so that the switch's charge still divides evenly.

## Figures

Held bench, `signoff sim signoff/outskew.toml held --corner CORNER`, schematic, on a copy of the
tree with this sampler:

| Corner | held_drift_mv, main | held_drift_mv, 3.0 pF |
|---|---|---|
| tt | 2.98 | 1.68 |
| slow_cold | 2.93 | 1.63 |
| fast_hot | 4.47 | 2.38 |

The held value just before clkc rises falls further behind an 8 mV input step. At tt it sat 2.0 mV
short of the new level with 1.5 pF and 2.8 mV short with 3.0 pF, so the sampler keeps about 35% of
the previous sample instead of 25%.

## Outcome

The drift scales with the capacitance, as expected, and fast_hot stays over the limit. A capacitor
large enough for fast_hot (about 4.5 pF) would leave about half of the previous sample in the held
value after 4.9 ns of tracking through 1 kOhm. The 3.0 pF capacitor was carried into attempt 3.
