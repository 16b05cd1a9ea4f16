# Sense nodes too slow at fast_hot

With a 6/1.1 pair the I/gm loop settled at 17 uA of tail current at fast_hot against 30 uA at tt.
About 47 fF on each sense node (most of it the threshold block's coupling capacitor in series with
X) then needs over 3 ns to fall 0.6 V, and at fast_hot the sense nodes never reached their
switching point before stop.

Fix: the pair is 8.6/0.77, the same 6.6 um2 a device, so the loop holds the same I/gm at about twice
the current (37, 66 and 110 uA of tail current at fast_hot, tt and slow_cold on tap 15). The
replica pair in outskew_bias follows at the same W/L and current density, and so does its tail.
