# Drawn bias held off its start-up by charge coupled onto nbias

The drawn outskew_bias started up in about 0.7 us at tt and fast_hot and had not settled 1.2 us after
the ramp at slow_cold (bias_startup bench of signoff/outskew_bias.toml, extracted bias in the
converter's wiring, 1 us supply ramp with the clock running). There vbias was 0.52 V against 0.74 V
at the end of the run, and slice 8 gave the same output in all 20 captures after ready, ten of them
wrong. The schematic bias in the same deck settled in 264 ns.

Cause: nbias, the gate of the output stage's sink and of the start-up detector, carries no current
while the supply ramps. In the layout its trunk and channel tracks ran beside start (10.8 fF) and dlo
(9.0 fF), which both rise with the supply, and lifted it to about 0.5 V at slow_cold. Only the
subthreshold current of its three 1/2 diodes discharges it. The detector was an lvt device, which
conducts the pull-up's 0.4 uA at that level, so start sat near 1.1 V, the injector barely
conducted, and vbias crept up at about 0.25 V/us until the loop took over.

Fix, in the layout script: nbias runs between two vss tracks in both channels, and its trunk lies
beside ref_hi and sense, which hold still during the ramp; its coupling to start and dlo fell to 1.2
and 1.7 fF. The extracted bias now settles in 204, 382 and 298 ns at tt, slow_cold and fast_hot in that
bench (`signoff run signoff/outskew_bias.toml`), and slice 8 decides all 20 samples after ready
right at every corner.

A regular NMOS detector, the type of the nbias diodes, was tried with the same layout: the extracted
bias settled in 208, 383 and 141 ns. It changes the schematic bias as well, and in the clean-clone
`.ci/run` of 49aa1d5 the converter's figures moved with it (model_agreement 0.78 LSB at tt against
0.17, held_drift 33 mV at fast_hot against 3.8, no start-up figure from the bias bench at fast_hot)
and the run took 120 minutes, so the detector stays lvt until that is understood
(doc/attempts/startup_extracted-1.md).
