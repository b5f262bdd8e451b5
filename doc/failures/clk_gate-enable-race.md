# clk_gate: enable reaching the gate while clk was high

With the flops clocked from a two-inverter copy of clk, the synchroniser's output arrived up to 160 ps after the rising edge at ss_hot. The latch, opened a further inverter delay after the falling edge, then raised en_l after the next rising edge. The gate's first stage dipped to 0.23 V and recovered, one step short of a runt.

The flops now take clk directly and only the latch uses the inverted copy. At ss_hot en_l settles about 60 ps before the rising edge. The run that showed it was the gate transient at ss_hot, 3.2 GHz.
