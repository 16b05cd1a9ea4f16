# vcas kicked by the clamps and cascodes

As a sense node falls, the clamp's gate-source capacitance and the cascode's gate-drain overlap pull
charge from vcas, about 10 fC a comparator a conversion. With the 1.7 pF of MOS decoupling on the
line, one comparator moves vcas by 5.3 to 6.2 mV over the corners (bench/dev/kick.sp), so fifteen
would move it by about 90 mV, which returns in precharge. Holding that to 1 mV would take about
150 pF.

Not fixed yet. The kick is common to both sides of every comparator, and the pair on tap 15 keeps
about 190 mV across it at slow_cold, so it does not stop a decision. A smaller clamp is the first
step, since the clamps carry most of the charge and their level still sits well below the
switching point at 4/0.15.
