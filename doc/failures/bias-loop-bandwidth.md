# Bias loop too slow to start at slow_cold

The first outskew_bias had ratio loads and output devices of 1/2 PMOS units in strong inversion, a
4/0.5 tail in every comparator and in the replica, and 10 pF on vbias. Its loop crossed unity at
95 kHz at slow_cold (490 kHz at tt), because the current ratio moves by only about 4 % of the tail
current's change, the tail sits in triode on tap 1 and the output stage had little gm for its
1.7 uA. vbias took 3.4 us from the start of a 1 us supply ramp to settle within 1 % at slow_cold.
Fifteen 4/0.5 tails also lifted the 10 pF line by 1.7 mV as clkc rose.

We moved the loads and the output stage to 5/1 units near weak inversion, which gives the output
stage three to four times the gm at the same current, and shortened every tail to 4/0.25 at a W/L of
16, which halves its gate charge. The loop then crosses at 0.8 to 1.5 MHz with 56 to 76 degrees of
margin, and 12 pF keeps the kick under 1 mV.
