# Kit full adders made the ones count too slow

In the second flow run the path from the input register through the ones count to code[2] had -0.12 ns of setup slack at the slow corner after clock tree synthesis, against a 10 ns period. Synthesis had mapped the count onto a chain of seven sky130_fd_sc_hd__fa cells, each of which takes 0.9 to 1.3 ns at ss, 1.60 V and -40 C. Routing-stage repair recovered it to +0.10 ns, which left too little margin.

We cleared ADDER_MAP_FILE in the flow's configuration so that ABC maps the count to plain gates. In the next run the count had 2.0 ns of slack at the slow corner, and the worst path became the input capture.
