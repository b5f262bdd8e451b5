# First cell added two input periods after a swallow at 3.4 GHz

At ss_hot and 3.4 GHz every cycle with a swallow in the first cell came out two input periods long (33 for 31, 65 for 63). After the swallow edge the first cell's m fell 171 ps late: the modulus flop gave mx from its third stage and m came from an inverter on mx, loaded by the period flop, the latch and the output buffer. xq could only precharge once m fell, reached the rail 32 ps before the next edge, and q rose 177 ps after that edge and fell 38 ps after the next one. fo0 did not follow a 155 ps high pulse, so the second cell lost a clock.

Fix: a static nand2 now forms !(mod_in*q) ahead of the flop, whose first stage is a clocked inverter, so the third stage is m itself and falls within 40 ps of the edge. With m a dynamic node, its fall stopped at 0.5 V at 3.6 GHz under the old loads and held the period flop's nfet half on, so m now carries only the period flop, the latch and a small inverter, and the chain's modulus outputs leave through kit buffers in the divider top. The fo inverter hangs on a copy of q's third stage (qf), because q only charges while fin is high and reached 1.0 V at ss and -40 C with the inverter on it. mod1 reaches the first cell straight from the second cell's m: through the old two output inverters the loop from the edge that clocks the second cell to the first cell's sampling took 534 ps, against 556 ps at 3.6 GHz.

The kit clkbuf_4 first used for mod0 did not pass the 170 ps pulse of m at 4 GHz at ss_hot, so mod0 is an inv_2 into an inv_8.
