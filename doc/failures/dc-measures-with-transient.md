# DC measures lost in a deck with a transient

The sampler bench first measured on-resistance with a .dc sweep and the pedestal with a .tran in
the same deck. ngspice 45 ran both analyses in batch mode but printed only the transient measures,
so the ron figures were missing from the tt run without any error. A small deck with one resistor and one
capacitor shows the same. We now hold the switch on in the transient at seventeen static
points, one every 16 mV over the window, and read each current at 1 ns.
