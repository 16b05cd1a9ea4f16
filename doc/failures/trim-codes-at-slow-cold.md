# Trim codes from tt leave residuals at slow_cold

The trim code of every comparator is found at tt, 1.8 V and 27 C, and applied at every corner. In
the first linearity samples, on the ratioed threshold inverter (schematic characterisation,
slow_cold, 1.62 V, seeds 1 and 2), those codes left trimmed trip points up to 17.5 mV from their
taps at slow_cold, and neither sample was within 0.5 LSB (DNL 1.45 and 0.94 LSB, INL 1.33 and
0.84 LSB).

On the revised comparator with the pull-up-limit inverter, three samples at slow_cold (seeds 1 to
3) left residuals of at most 4.7, 9.1 and 12.5 mV. The steps at slow_cold ran from 1.2 to 15.7 mV
a code against 2.4 to 5.6 mV at tt, and grew from the bottom tap to the top one in every sample.
Seeds 1 and 2 were within 0.5 LSB all the same (DNL 0.35 and 0.49 LSB, INL 0.49 and 0.46 LSB), with
little margin.

The trim steps are not held over the corners, and the trip points at the centre code move with the
corner as well, so a code that cancels an offset at tt does not cancel it at slow_cold. This is the
open point of the trim rows. Not fixed here; the model benches report it.

On the third comparator's first cut, with capacitor-ratio threshold blocks, two samples at slow_cold
(seeds 1 and 2) left residuals of up to 38.5 and 47.8 mV. The residual mostly takes the code's
sign: on seed 1 it was +38.5 and +20.2 mV at code 7 and -35.7 mV at code -7, but also +18.4 mV at
code 1 and -31.9 mV at code -3. The steps read at tt were 2.1 to 2.4 mV, so both the step and the
centre trip point move with the corner, which the trim bench at slow_cold should show directly.
