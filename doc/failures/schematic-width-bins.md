# Schematic devices in other width bins than the drawn fingers

The kit's transistor models are binned by a finger's width and length. The schematic gave each
wide device as one instance of its whole width (the bias's 5/1 loads, its 64/0.5 replica tail, the
comparator's 64/0.5 tail, its 8.6/0.77 pair halves and the 4 um switches, cascodes and clamps),
while the layouts draw them as fingers of 2.5, 4, 4.3 or 2 um. The extracted bias therefore set
other levels than its own schematic, most at slow_cold, and LVS could not see it because it adds
parallel widths.

We compared the bias's levels at the decision bench's operating point, with one extracted slice on
tap 8 and the bias first from its schematic, then from the extracted layout, and last from the
schematic rewritten in drawn fingers.

| Corner | vbias, schematic (V) | vbias, extracted (V) | vbias, fingers (V) | vreset, schematic (V) | vreset, extracted (V) | vreset, fingers (V) |
|---|---|---|---|---|---|---|
| tt | 0.6507 | 0.6546 | 0.6546 | 0.9074 | 0.9228 | 0.9212 |
| slow_cold | 0.7331 | 0.7412 | 0.7412 | 0.9754 | 1.0216 | 1.0191 |
| fast_hot | 0.5449 | 0.5446 | 0.5446 | 0.8580 | 0.8584 | 0.8575 |

At -40 C 8 mV of vbias on tails near weak inversion is about a third more current, and the reset
depth, a copy of that current through a resistor, was 40 mV deeper (vm 0.6542 against 0.6506 V). On the schematic slice at
slow_cold, X then ended its fall at 0.510 V against 0.474 V, and the threshold inverter's output
crossed mid-rail 0.20 ns later (2.43 against 2.23 ns after clkc, 5 mV input, tap 8).

## Fix

Every device that is drawn in fingers is written as one finger times m, with the kit's mult
parameter set to the same count so that its mismatch is that of the whole device. The devices of
the extracted slice and bias and of the netlists now agree in model, width, length and count, but
for the slice's two pair dummies. The converter's figures from then on come from these netlists.

The clock generator is not drawn, and its stop ramp took its current from vbias through one 16/0.5
device. Once the tails were written as 4 um fingers, the loop set vbias for them, and the ramp's
wider device then carried about a fifth more than four of the tails' fingers at slow_cold (35.5
against 28.8 uA at the same gate voltage). stop came at 3.34 ns, 0.20 ns before the last decision
at 1 mV (3.54 ns, decision bench at slow_cold). With the ramp source as four 4/0.5 fingers stop
comes at 3.67 ns, 0.13 ns after it.
