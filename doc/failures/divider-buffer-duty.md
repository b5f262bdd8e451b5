# Buffer's clock pulses vanished in its output stages

With low-threshold input inverters the buffer clocked at ss and -40 C, but at 4 GHz into 70 fF its duty cycle fell from 0.46 at the second inverter to 0.32 at clk, and at ss_hot and 4.2 GHz clk did not reach half the supply. Every stage's output rose 10 to 40 ps slower than it fell, and the path from b1 to clk had five stages, so one edge met three slow rises and the other two. The nand2 with en, whose two series nfets drove the output inverter, was the slowest stage, and b2, which carried the nand, rose 77 ps after b1 fell against 39 ps the other way.

Fix: b2 drives four inverters tapered by about two and a half a stage to clk, an even number, so both edges meet two slow rises, and standby holds a2 and b2 low through minimum nfets instead of gating the clock with a nand. The duty cycle at clk is now 0.48 at ss and -40 C and 4 GHz, 0.42 at ss_hot and 4.2 GHz, and 0.50 at tt and ff_cold.

These duty cycles were measured with the buffer of commit 680a64d, which had no source followers ahead of its inverters (failure note cml2cmos-tank-load).
