# No speed margin at the second cell at ss_hot

The second cell of the chain was a static master-slave cell, thought to close its toggle loop at about 1.65 GHz at ss_hot, 3% above its 1.6 GHz at a 3.2 GHz input where 20% is needed. It only ever runs with its extension input high, so it was replaced by a div23_tspc, the cell that the first stage uses, clocking the third cell directly from its fo (the inverse of q) in place of the kit inverter.

The divider bench's speed sweep at ss_hot then gave, at a 3.4 GHz input, 33 for 31, 65 for 63 and 49 for 47, with 16 and 32 right. The original static chain gave exactly the same counts at the same point. Both chains count right at 3.2 GHz at ss_hot, so the margin above the 3.18 GHz top band is under 7% with either cell. Every wrong cycle is two input periods long, one period of fo0, and only words with p0 and p1 set fail. This points at the loop between the first two cells, in which the first cell samples fout, the second cell's modulus output, within one input period (294 ps at 3.4 GHz) of the fo0 edge that moves it, and not at the second cell's own toggle loop. A faster cell does not shorten that path, which is why the TSPC cell gained nothing. The remedy to try next is in the first cell's sampling of fout (a later sampling edge, or a flop of lower setup time), not in the second cell's toggle loop.
