# Start-up of the drawn bias, attempt 1

Row: startup_extracted (own row of signoff/outskew_bias.toml, at most 1000 ns at every corner).

What changed: the start-up detector became a regular NMOS, the type of the nbias diodes, in the
schematic and the layout script, beside the vss shielding of nbias that stays
(doc/failures/bias-startup-coupled-nbias.md).

Figure: 208, 383 and 141 ns at tt, slow_cold and fast_hot on the extracted bias, with loop phase
margins of 65.8, 69.6 and 69.3 deg (`signoff run signoff/outskew_bias.toml`).

Why it is not kept: the change reaches the schematic bias that the converter's benches take, and in
the clean-clone `.ci/run` of 49aa1d5 model_agreement read 0.78 LSB at tt (0.17 before), held_drift
33 mV at fast_hot (3.8 before), the bias bench gave no start-up figure at fast_hot (vbias moved
0.55 mV over its last 200 ns, at the bench's bound), and the run took 120 minutes against 98.6. The
detector is off once the bias runs, so how it moves those figures is not found yet.
