# Trim step, attempt 3

Rows: trim_step_min, trim_step_max (trim_span_negative and trim_span_positive alongside).

What changed: threshold-inverter inputs redrawn at 8/0.3 and 4/0.3 to cut their mismatch, the sense
node load capacitor removed, ten always-on bank units, search window widened to plus or minus 100 mV.

Figures (span negative / positive, mV): tt 12.4 / 10.7 with steps from 0.98 to 2.10 mV; slow_cold
14.3 / 12.6; fast_hot 24.5 / 20.6. The tracking over corners was the best of the attempts, but the
spans fell short at tt and slow_cold.

Run: trim bench with `signoff sim` at tt, slow_cold and fast_hot, schematic netlist.
