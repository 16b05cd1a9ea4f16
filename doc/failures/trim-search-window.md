# Trim search window clipped at fast_hot

The first trim runs searched each trip point within 60 mV of vref. At fast_hot the trip point of code -8 came out at -59.99 mV, the edge of the window, so span_negative_mv was a lower bound and not a measurement. The step at that corner is three to four times the step at tt. The search now covers 100 mV either side in 13 halvings, which keeps the resolution near 0.02 mV.
