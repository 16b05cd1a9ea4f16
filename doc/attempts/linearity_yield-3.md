# Linearity yield, attempt 3

Rows: linearity_yield (at least 0.9 of 30 mismatch samples with DNL and INL within 0.5 LSB after
trim, model, slow_cold).

What changed: the comparator of trim-9. The trim units move between the coupling capacitor and the
load on X, so a code leaves C_X alone, and twin switches keep the sense node's load the same at every
code. The linearity bench is unchanged.

Figures (model from schematic characterisation, slow_cold):

| Run | Within 0.5 LSB | DNL, worst sample | INL, worst sample |
|---|---|---|---|
| clean-clone `.ci/run` of 97cab39, 30 samples | 22 of 30 (0.73) | not printed | not printed |
| `signoff sim signoff/outskew.toml linearity --corner slow_cold --samples 2` | 1 of 2 | 0.50 LSB | 0.57 LSB |

In the second run the steps found at tt were 2.14 to 2.48 mV and the trimmed trip points at
slow_cold lay up to 5.2 and 6.6 mV from their taps (samples 1 and 2). The largest residuals belong
to comparators trimmed by two or three codes and follow the code's sign, so the step at slow_cold is
larger than the step found at tt (trim_step_max reads 4.05 mV on tap 15 at slow_cold). Every
comparator decided within 3.8 ns, so the model drew no bit at random.

Outcome: not met. The yield rose from 10 of 28 (attempt 2, before the switched trim units) to 22 of
30. What is left is the step's change from tt to slow_cold, which the codes found at tt carry into
the trimmed trip points: a code of 3 with a step 1 mV larger at slow_cold moves the trip point by 3
mV, about a fifth of an LSB, on top of the offset's own change with the corner.

Next: the step held over the corners (trim-9's next step, the reset depth taken from a level that
does not follow the tail current), after which the residuals at slow_cold fall to the offset's own
change with the corner.
