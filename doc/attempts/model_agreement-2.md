# Model agreement, attempt 2

Rows: model_agreement (largest gap between the model's and the transistor converter's code
transitions, at most 0.25 LSB, every corner).

What was built: the agreement bench of doc/model.md, ported to the third comparator's first cut.
At tt the comparators are characterised in one deck where each times its decisions at the centre
code before its step is read. The converter leaves its first conversion from the operating point
out, settles every sampler level for 30 ns, and aims each input off by what the last conversion
missed its held value by (doc/failures/agreement-search-on-a-wrong-sampler-line.md).

Figures (`signoff sim signoff/scratch_model.toml agreement --corner tt`, model against the
schematic converter): error_lsb 0.101 at tt with every comparator at code 0, the model's
transitions 0.4 to 1.6 mV from the far ends of the converter's 2 mV brackets; sampler_gain 1.042,
sampler_offset_mv -34.2, sampler_memory 0.29, sampler_fit_mv 0.63; 56 conversions in the converter
and 9 in the comparator deck, 1146 s of CPU. An earlier run of the same converter with the
comparator deck before its last changes gave 0.187 LSB in 953 s.

Outcome: met at tt. slow_cold and fast_hot were not run, so the row stays pending.
