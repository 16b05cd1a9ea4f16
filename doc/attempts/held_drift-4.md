# Held-node drift, attempt 4

Rows: held_drift (own row, at most 2.0 mV), then conversion_tt, monotonic and transition_offset.

What changed: the third comparator. The pair's drains are cascoded on vcas and held by clamps after
their edges, and the pair is cut from its tail and from its cascodes in precharge, so its source and
drains float near their working level instead of collapsing. The sense nodes are released about
0.3 ns after en rises, so the drains' charge comes from vdd. MIM capacitors from each gate and from
vbias to enb return the charge that the pair and the tail give up at both edges of en.

What was seen on the way (schematic converter, tt, one conversion three LSBs below tap 8, held node
read from a scratch copy of the ramp deck):

| Sense stage | Net step of the held node at clkc (mV) | Movement from 0.5 ns after clkc (mV) |
|---|---|---|
| switch under the pair only, source floating to a threshold below the input | -79 | 7 |
| switches under the pair and on its drains | +22 | 3 |
| the same with 1.7 fF from each gate to enb | -1 | 3 |
| the same with the tail switch at 4/0.15 | -8 | 0.3 |
| frozen sizing (8.6/0.77 pair, 64/0.5 tail, delayed release, vcas decoupling) | -2 | 1 to 2.6 |

Figures of the held bench (inputs 1 mV about taps 1 and 8, the other comparators overdriven,
window from 0.5 ns after clkc until 0.5 ns after the comparator's edges; schematic, before the last
sizing changes): 3.6, 9.1 and 4.2 mV at tt, slow_cold and fast_hot.

Figures of the held bench on the frozen netlists, 4 mV about the tap and the window ending 0.5 ns
after the decision at the slice's port: 20.9 mV at tt; at slow_cold and fast_hot the comparators on
taps 1 and 8 kept their decision on both sides of the tap (their offsets at code 0 reach 3.4 and
6.5 mV on taps 1 and 15 at slow_cold in the memory bench), so no window was read.

What limits it: the pair's charge returns as the drains reach their working level, over 0.3 to
0.5 ns after en rises, while the enb neutralisers act at the edge, so the two only cancel in sum; and
at slow_cold the release delay grows, so the drains' transient reaches into the held window. The
vcas line moved by 77 mV in an evaluation before its decoupling went to 13 pF (doc/failures/vcas-kick.md).

Next: neutralisers driven from the delayed release rather than from enb, so that both halves of
the kick fall on the same edge, and a release delay that follows the tail current.
