# No speed margin at the second cell at ss_hot

The second cell of the chain was a static master-slave cell, thought to close its toggle loop at about 1.65 GHz at ss_hot, 3% above its 1.6 GHz at a 3.2 GHz input where 20% is needed. It only ever runs with its extension input high, so it was replaced by a div23_tspc, the cell that the first stage uses, clocking the third cell directly from its fo (the inverse of q) in place of the kit inverter.

The divider bench's speed sweep at ss_hot then gave, at a 3.4 GHz input, 33 for 31, 65 for 63 and 49 for 47, with 16 and 32 right. The original static chain gave exactly the same counts at the same point, because the first cell failed first (divider-speed-margin). Once the first cell was mended, the static second cell stopped toggling from 3.6 GHz at ss_hot (fo1 held, no modulus pulse reached the first cell), as the 1.65 GHz estimate said. The second cell is now a div23_tspc, clocking the third cell from its own fo.
