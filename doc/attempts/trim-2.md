# Trim step, attempt 2

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: lvt input pair, ten always-on bank units, threshold-inverter inputs of 4/0.15 with a
MOS load capacitor on each sense node.

Figures (span negative / positive, mV): tt 16.6 / 14.7 with steps from 1.2 to 2.8 mV; slow_cold
6.2 / 5.4; fast_hot 61 / 57, where the search window of plus or minus 60 mV clipped the end codes,
so those two spans are lower bounds.

Run: trim bench with `signoff sim` at tt, slow_cold and fast_hot, schematic netlist.
