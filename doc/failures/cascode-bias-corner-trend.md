# Cascode bias moved with the diodes, not with the window

The first cut took vcas from a pair replica and a cascode replica stacked as diodes and fed from the
loop's mirror. It gave 1.44, 1.58 and 1.18 V at tt, slow_cold and fast_hot, and with the wider pair
1.59, 1.59 and 1.32 V, because the mirror saturates at slow_cold and both diodes fall at fast_hot.

A DC sweep of vcas on the tap 15 stack (bench/dev/window.sp) gives the working range. The pair's
drain stays 50 mV above its vdsat from 1.34, 1.37 and 1.30 V. The clamps, with their sources near
1 V and the body effect that brings, take the tail current 0.16 to 0.22 V above the pair's drain
at every vcas, so the cascode stays saturated when they catch the sense node. They stay off at the
switching point up to about 1.65 V at slow_cold and higher at the other corners.

Fix: vcas is a tap on a 150 kOhm res_high_po string from vdd into two 4/1 diodes. The diodes fall at
fast_hot while vdd rises, and the tap (105 and 45 kOhm) weighs the two so that vcas reads 1.52, 1.49
and 1.52 V at tt, slow_cold and fast_hot, for about 3 uA.
