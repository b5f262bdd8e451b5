# clk_gate: enable latch output stuck at mid level

The first enable latch had two stacked 1 um pfets against a keeper. In the 150 ps low phase at 3.2 GHz its output reached only 1.28 V and then sagged to 0.9 V while clk was high, so the gate's output was a string of partial pulses.

The keeper was removed and the latch was rebuilt as an n-type latch clocked by an inverted copy of clk, with a 5 um pull-up. Every state node now holds while clk is stopped low. The run that showed it was the gate transient at tt, 3.2 GHz.
