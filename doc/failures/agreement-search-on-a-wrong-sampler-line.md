# Agreement search held on one input

The first agreement run on the third comparator (tt, schematic) stopped at its limit of 80
conversions with four transitions in one 60 mV bracket, and printed a sampler gain of 1.14 and an
offset of -131 mV with 11 mV of residual. Its first settled conversion at 0.780 V came straight from
the operating point, where the sense stages' floating nodes sit away from their working levels, and
their kick left the held node at 0.749 V. The other four settled points were within 9 mV of their
inputs. With the line through all five, the input chosen for transition 2 gave a held value 1 mV
under its target every time, and the search asked for the same input 70 times.

The converter now makes one conversion from the operating point that counts for nothing, settles
every sampler level for 30 ns, and aims each input off by the amount the last conversion missed its
held value, which tests/test_converter.py covers with a held value that moves 2.5 mV after the
sampler's conversions.
