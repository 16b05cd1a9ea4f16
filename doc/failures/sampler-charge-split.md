# Sampler pedestal moved with input and corner

The first sampler had half-size dummies on the hold side and nothing on the input side, where
only the 1 kOhm source sat. The sampler bench gave a pedestal of 2.3, 2.8 and 6.1 mV at 0.772,
0.900 and 1.028 V at tt, and 3.4, 7.3 and 13.3 mV at fast_hot. Most of the channel charge stayed
on the hold capacitor, and that share changed with corner and edge rate. Larger dummies
(10/45 and 15/60 against the 20/0.15 and 60/0.35 switch) moved the error but did not keep it
under 2 mV at all three corners.

We placed a MIM capacitor equal to the hold capacitor on the input side of the switch, so that the
charge divides evenly. With hold-side dummies alone, trimmed to 0.43 of the switch, the pedestal
then stayed within 0.5 mV at 100 MS/s, but a scratch run at 200 MS/s gave -3.1 mV at tt and -5.1 mV
at fast_hot for 1.028 V. The trim had been hiding the charge that the switch draws as tracking
starts, which only settles fully in a long track phase. Half-size dummies on both sides of the
switch return that charge as well. The sampler bench now gives pedestals within -0.41 to -0.04 mV
at 100 MS/s and -1.17 to -0.09 mV at 200 MS/s over the three corners, with no trimmed size.

The cost is slower settling of a step that arrives as tracking starts (62 mV left of 256 mV at tt,
against 28 mV before), because the source must now charge both capacitors.
