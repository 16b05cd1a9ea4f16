# Held node kicked up by the tailed pair

With the tail in place and the first cut's 1.5/0.9 neutralisation dummies, the converter's held node
sat 14 mV above the sample 0.5 ns after clkc rose at tt (held bench). The pair's source now leaves
ground with its drains when clkc rises, so each pair gives up more channel charge than before. The
dummies on both inputs grew to 2.0/0.9, which brought the step to 0.7 mV at tt. It stays corner
dependent, -5.9 mV at slow_cold and +5.4 mV at fast_hot, because the source step follows the pair's
gate-source voltage.
