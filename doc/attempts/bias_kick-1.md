# Bias kick, attempt 1

Row: bias_kick.

What changed: first outskew_bias with 10 pF on vbias, fifteen slices whose tails are 4/0.5.

Figure: vbias rose by 1.7 mV as clkc rose and came back within 4 ns as the stacks collapsed, at tt.

Run: the bias bench's circuit with the supply held at 1.8 V over 60 ns, scratch deck with
`signoff sim` at tt, schematic.
