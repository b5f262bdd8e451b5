# d_cosim adds 1 ns of output delay by default

The first co-simulation run that matched the reference showed the modulus lines switching 1.29 ns after the clock edge, about 1 ns more than a kit flop and buffer. d_cosim has its own `delay` model parameter, 1 ns by default, on top of the adc_bridge delay. The deck now sets `delay=180p` on the d_cosim model (the clock-to-output of a kit dfrtp_1 into a buf_1 at tt) and 1 ps on the adc_bridge, and the lines switch 0.29 to 0.32 ns after the clock edge.
