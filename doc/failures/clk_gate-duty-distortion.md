# clk_gate: duty cycle distortion

The gate's path from clk to clk_out (nand and three inverters) moved the duty cycle by -9 to +14 % as single devices were resized, and the shift differed between the corners. Two causes were found. The bench source first used sky130_fd_sc_hd__clkbuf_4, which itself gave 55/45 at tt and edges near 150 ps at ss_hot, so the gate saw a triangular clock. Inside the gate, each stage ran at a third of the half period at ss_hot, and the first pulse after enable was 3 to 4 % shorter than the rest because the nodes started from full rails.

The bench now drives clk through sky130_fd_sc_hd__inv_4 and inv_16 (or inv_8 with 15 fF of divider load) and trims the source pulse until clk is 50 % at vdd/2. The gate's nand was trimmed until the shortest pulse is at least 45.2 % at 3.2 GHz and 46.1 % up to 3.06 GHz at all three corners with both sources. The margin is small, the result depends on the edge rate at clk, and at 3.3 GHz, ss_hot, the first pulse after enable is 44.0 % with the slower source. The runs that showed it were the gate transients at tt, ss_hot and ff_cold, 3.2 GHz.
