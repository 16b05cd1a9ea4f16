# Comparator revision, attempt 1

Rows: conversion_tt, monotonic, transition_offset, trim_step_min, trim_step_max, and the own rows
planned with the revision (decision at every corner, bias start-up, phase margin and kick, held-node
drift, arbiter preference and memory).

What changed, in three parts that were designed side by side and merged:

- Sense stage. The lvt pair got a common source and a tail on vbias, with the clkc switches kept on
  the drains. A new block, outskew_bias (ports ref_lo ref_hi vbias vdd vss), holds the pair's I/gm
  near 80 mV: a replica of the pair and tail across refn and tap 4 (four LSBs, because across one
  LSB the replica's offset moved the tail current from 0.1 to 75 uA over 30 mismatch samples at tt),
  PMOS ratio loads of 20 to 9 units, one gain stage into the decoupling on vbias, and a start-up
  injector. Larger neutralisation dummies (2.0/0.9) cancel the step on the held node as clkc rises.
- Threshold inverter. Only input devices on the sense node: a fixed pull-down of 24 regular
  0.42/0.15 units, a fixed pull-up of 4 lvt 0.42/0.35 and 14 regular 0.42/0.15 units, and lvt binary
  legs of 1, 2, 4 and 8 units a side, each unit with its switch on the output side. The regular fixed
  parts weaken more at slow_cold than the lvt legs, which brought the corner spread of the switching
  point's step over headroom from 1.92 to 1.08 (trim_inverter bench, tt, slow_cold, fast_hot).
- Arbiter block (ain aref dout vdd vss): two sharpening inverters a side, a NAND latch whose stack
  nodes return to vss in every precharge, and the hold latch behind two inverters a side.

Figures (schematic, `signoff sim` of one bench at one corner):

| Step | Figure |
|---|---|
| Tailed pair 3.6/0.9 with the first-cut inverter and arbiter | ramp: no reversal and no missing code at tt, slow_cold and fast_hot; transition offset 5, 7 and 9 mV; INL 0.31, 0.44 and 0.56 LSB; mean input current 0.23, 0.24 and 0.21 uA |
| Tailed pair 3.6/0.9 with the ratioed inverter and the arbiter block | decision 3.31 ns at tt, 2.32 ns at slow_cold, not within the bench's 4.2 ns window at fast_hot; time gain 20 to 29 ps/mV at tt; trim steps 2.98 to 4.35 mV and spans 25.0 and 22.0 mV at tt |
| Pair 5.4/0.6 and tail 8/0.25 | decision 4.09 ns at fast_hot with the final inverter |
| Pair 7.2/0.45 and tail 14/0.25, 47 pF on vbias | decision 2.35 ns at fast_hot; held node drift 1.43 mV at tt |
| Arbiter block alone | preference and memory under 0.01 ps at every corner and at four crossed corners |
| Ratioed inverter, untailed stage | converter power 2.79 mW at tt (limit 1.2 mW, 0.775 mW with the first cut) |
| Ratioed inverter, tailed stage | offset samples at tt and 1.62 V between -14.7 and +20.9 mV (a partial mismatch run, sigma near 8 mV against the 5 mV limit) |

Outcome: taken out of the converter before landing. The tailed pair cleared the reversals at every
corner, and the arbiter block is clean, but the ratioed inverter broke two rows that the first cut
meets: power, because about seventy minimum units in parallel carry crowbar current while the sense
node falls through the middle of the supply (about 100 uW a comparator), and offset_sigma, because
the minimum units' threshold mismatch reaches the input. The first-cut inverter cannot simply stay
behind the tail either: with I/gm held near 80 mV the stage refers a switching-point move to the
input at roughly a third of the untailed figure, so its trim span of 21 to 25 mV would fall under
the 15 mV of the span rows.

Next attempt: keep the tailed pair (7.2/0.45), outskew_bias and the arbiter block, and give the
threshold inverter one current limit a side with fewer, larger units, sized against the offset
budget, the power budget and the span and step rows together; then draw the slice again.

Run: `signoff sim signoff/outskew.toml ramp|decision|trim|held|arbiter|offset --corner ...`, schematic,
on the merged netlists. The revision's netlists and benches stand in the repository's history at
commit 99b1a5a, the last state before they were taken out. A drawing of the slice with
the revised comparator (pair 7.2/0.45, tail 14/0.25) stands at commit 5af5a4f, 110.9 by 40.7 um.
On that commit `signoff run signoff/outskew_slice.toml` gave zero DRC errors, an LVS match and a
decision at 1 mV of 2.47 ns at slow_cold on the extracted slice (3.62 ns at fast_hot), with the
row kept open because the bias block in its bench has no layout.
