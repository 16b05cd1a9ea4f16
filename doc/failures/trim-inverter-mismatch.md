# Threshold inverter mismatch dominated the offset

The offset bench at tt and 1.62 V gave a sigma of 5.18 mV over 30 samples, against a pair designed for 3.0 mV. A sensitivity run at the same corner put a 10 mV gate offset on one device at a time and bisected the trip point again. The pair moved it by 10 mV, the threshold inverter's input PMOS by 1.8 mV and its input NMOS by 1.0 mV, and every other device by under 0.5 mV.

The inverter inputs were 4/0.15 and 2/0.15, so their own threshold spread was several millivolts. We redrew them at 8/0.3 and 4/0.3, which keeps their strength against the trim banks and quarters their mismatch variance, and removed the MOS load on each sense node because the larger gates now supply that capacitance. The sigma became 3.74 mV at tt and 3.81 mV at fast_hot, and the supply power at tt rose from 30.9 to 32.0 uW.
