# Held bench without a decision at slow_cold

The held bench places the held values 4 mV either side of the tap so that the comparator on that tap
flips every conversion and its decision time can be read at its output. In the clean-clone run of
97cab39 comparator 1 at slow_cold gave low decisions to both held values (tap plus and minus 4.1 mV),
so the measure of its decision time found nothing and the run gave no figure. Its trip point lies
more than 4 mV above tap 1 there at code 0, the same systematic offset that transition_offset reads.

Fix: the calibration runs now read the two decisions as well. From the second run on, a comparator
that gives one decision to both held values moves the pattern 4 mV towards its trip point, at most
six runs a pass, and the judged run keeps the last centre. The bench prints the shift as
held_trip_shift_max_mv. With it, `signoff sim signoff/outskew.toml held --corner slow_cold` moved
tap 1's pattern by 4 mV and gave held_drift_mv = 5.32 (schematic).
