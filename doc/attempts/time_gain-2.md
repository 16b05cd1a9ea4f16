# Time gain, attempt 2

Rows: time_gain (at least 5 ps/mV on taps 1, 8 and 15) and time_gain_spread (within 15 % of the
three taps' mean), every corner.

What changed: the reset depth vreset - vm is now mostly a copy of the tail current (a 2/0.5 mirror
from vbias into 100 kOhm of res_high_po) with 8 % of vdd - vm on top, in place of 22 % of vdd - vm.
An operating point of outskew_bias alone gives 0.263, 0.319 and 0.215 V at tt, slow_cold and
fast_hot, against 0.258, 0.219 and 0.297 V before, so the integration time to the switching point no
longer shrinks where the tail current is highest. The sense enable and the neutralisers changed as
in held_drift-5.

| Corner | Tap 1 | Tap 8 | Tap 15 | Spread | Decision at 1 mV (ns) | stop after it (ns) |
|---|---|---|---|---|---|---|
| tt | 8.6 | 7.8 | 7.2 | 9.1 % | 1.88 | 1.52 |
| slow_cold | 6.0 | 5.1 | 4.6 | 14.3 % | 2.53 | 1.07 |
| fast_hot | 13.5 | 12.3 | 11.2 | 9.4 % | 2.11 | 2.34 |

(ps/mV, `signoff sim signoff/scratch_s3.toml decision --corner CORNER`, schematic slices. The tt row
and slow_cold rows are the final netlist. The fast_hot row ran with an intermediate enable, the old
NOR followed by two inverters, and with 1.7 fF gate neutralisers. With that enable slow_cold read
6.2, 5.2 and 4.4 ps/mV, 17.4 %, 2.63 ns.)

The decision at fast_hot came down from 2.66 to 2.11 ns, and tt from 2.04 to 1.88 ns. At slow_cold
it went from 2.40 to 2.53 ns, past the 2.5 ns of the 200 MS/s stretch row. The spread row is now met
at slow_cold, just.

What limits it: the bench reads the sense edges at a fixed 0.5 V below vdd, so its figure follows the
sense node's slope over that swing, C_S,eff over the tail current and I/gm, and not the depth at
which the threshold inverters switch. The deeper reset at slow_cold lengthens the integration that
the inverters see (their switching point on S moves from about 0.35 to 0.5 V below vdd), but the
row's figure on tap 15 rose only from 4.1 to 4.6 ps/mV. Tap 1's higher figure is its lower current
on 75 mV of tail headroom (doc/failures/tap1-tail-time-gain-spread.md).

Next: the tail switch at 24/0.15 with a dummy for its charge, which read 17.8 % of spread in the
sizing round. Whether the row should read the edges at the threshold inverters' own switching depth,
which the deeper reset does lengthen at slow_cold, is a question for the specification's owner,
since it changes what the row measures.
