# Trim step, attempt 1

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: first cut. Regular-threshold input pair of 3/1, small threshold-inverter input devices,
and twelve always-on long units in each inverter bank beside the binary legs of 1, 2, 4 and 8.

Figure: steps of about 0.8 mV at tt, far under the 2.0 mV minimum. Only tt was run, since the step
was already out of the window there.

Run: trim bench (bench/trim.sp) with `signoff sim` at tt, schematic netlist.
