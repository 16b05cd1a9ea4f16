# Port buffers on therm broke setup at the slow corner

The first run of the encoder's OpenROAD flow ended with a worst setup slack of -0.14 ns at the slow corner, on the path from therm[2] into its input register. The latest decision arrives 4.4 ns after clk falls, which leaves 0.6 ns to the capturing edge. The stock flow had put a buf_6 on every input port (0.23 ns), and the dfrtp_1 setup time at ss, 1.60 V and -40 C is 0.34 ns. The falling clock edge also reaches the registers about 0.1 ns later than the rising one, and the input delay counts from that edge.

We gave the flow port buffers on the outputs only (BUFFER_PORTS_ARGS = -outputs), so each comparator drives its input register directly. The next run met setup at both corners.
