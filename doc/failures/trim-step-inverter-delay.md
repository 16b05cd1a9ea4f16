# Trim step carries the inverter's delay at slow_cold

With the lvt threshold inverter the trim bench (schematic) gave steps of 1.99 to 2.45 mV at tt and
2.2 to 4.9 mV at slow_cold on taps 1, 8 and 15, with spans of 22.7 to 27.4 mV at slow_cold. The
capacitor ratio alone would give the same step at both corners.

The trim changes a, and with it the slope of X as well as the depth that S must reach. The inverter's
own delay, from X crossing the switching point to its output at mid-rail, falls with the slope of
X about as its square root, so the step is scaled by about 1 + t_d / (2 t_c), with t_c the time from
clkc to the crossing. At slow_cold the sense stage is fast and the inverter slow (t_c near 0.9 ns,
t_d near 0.8 ns on tap 8), which gives the factor 1.45 that the bench shows. At fast_hot the sense
stage is slow and the factor is near 1.1.

Not fixed yet. The inverter's delay must be small against t_c at slow_cold, by a stronger pull-up
with a lower output load, or a deeper reset at slow_cold.

The steps at slow_cold also scatter by about 0.7 mV from code to code, which the bench's search
tolerance (0.04 mV) does not explain, so the search at slow_cold needs the repeat test that set
reltol at tt.
