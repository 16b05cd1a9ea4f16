# Time gain higher on tap 1 at slow_cold

At slow_cold the pair's sources on tap 1 sit 75 mV above ground, so the tail and its switch work
in triode. With a 32/0.5 tail, tap 1 carried 22% less current than tap 15, and since the time gain
goes roughly as I^-1.5 at a fixed size it read 9.5, 7.0 and 6.3 ps/mV on taps 1, 8 and 15, 25%
from the mean against 15%.

The tail is now 64/0.5, further into weak inversion, and the switch 24/0.15, which leaves tap 1
16% below tap 15 in a DC run. The decision bench then reads 10.0, 8.2 and 7.4 ps/mV, 17.8% from
the mean, so the row is still missed at slow_cold. Wider or longer tails gain little more (13% at
128/1, 13% at 192/1.5), because the 75 mV itself is the limit.
