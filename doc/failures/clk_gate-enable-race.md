# clk_gate: enable reaching the gate while clk was high

With the flops clocked from a two-inverter copy of clk, the synchroniser's output arrived up to 160 ps after the rising edge at ss_hot. The latch, opened a further inverter delay after the falling edge, then raised en_l after the next rising edge. The gate's first stage dipped to 0.23 V and recovered, one step short of a runt. The flops now take clk directly and only the latch uses the inverted copy.

A sweep of en_req over 25 phases of the clock then showed a 31 % pulse at ss_hot, 3.06 GHz. An en_req edge just before a rising edge left the first flop half resolved, and it settled through its keeper during the following low phase. The second flop sampled that level and its output fell over 200 ps, into the end of the latch's transparent phase, so en_l stopped at 0.93 V while clk was high. The keeper on the second stage of each flop, which fought the slow edge, was removed (clk stops low, so that node is always precharged), and a third flop now gives the second one a whole period to settle. The same sweep gives at least 46.1 % at all three corners from 2.7 to 3.06 GHz.

The runs that showed it were the gate transients at ss_hot, 3.0 GHz (random en_req) and 3.06 GHz (phase sweep).
