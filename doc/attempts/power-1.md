# Power and the tail's charge on vbias, attempt 1

Rows: power (at most 1.2 mW at tt, 1.8 V, 100 MS/s) and bias_kick (own row, at most 1 mV).

What changed: the third comparator, sized for its decision time at fast_hot: the pair 8.6/0.77 at
the I/gm that the loop holds carries about 30 uA a side, and the 64/0.5 tail leaves 80 mV of
headroom at tap 1 and slow_cold.

Figures (clean-clone `.ci/run`, schematic converter): power 1.89 mW at tt; bias_kick 3.9 mV at tt
and 4.5 mV at slow_cold, with bias_startup 137 and 251 ns and a phase margin of 72.5 deg at tt.

Where the power goes, by estimate from the sizing runs: the fifteen tails carry about 61 uA each
from en rising until stop, 3.4 ns at tt, with the clamps taking it once the sense nodes are past
their switching point (about 0.55 mW); each sense node falls about 1 V, to the clamp, through about
50 fF (0.27 mW); the clock generator takes 0.27 mW; the threshold inverters draw about 6 uA each
from the moment X passes their switching point until precharge, thirty of them (0.15 mW); the bias
block about 85 uW, and the encoder with the dk loads about 0.1 mW.

The kick: in a scratch copy of the ramp deck at tt, 6.5 fF from each comparator's vbias to enb held
vbias within 1.6 mV over an evaluation with the input three LSBs below tap 8. The bias bench holds
its input near tap 8 through 1 kOhm on 1.5 pF, so more comparators sit near their taps and their
tails release charge over a longer time after en than the enb edge returns it.

Next: stop closer to the latest decision at tt (the margin is 1.4 ns there), a clamp level nearer
the switching point so the sense nodes swing less, the inverters' pull-up turned off at stop, and the
vbias neutraliser timed with the release of the sense nodes.
