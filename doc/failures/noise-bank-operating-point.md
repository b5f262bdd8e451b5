# noise bench: operating point at ff_cold needs source stepping

At ff_cold every operating point that contains the oscillator failed Newton's first attempt and both gmin stepping methods, and converged only by source stepping. In the held-tank deck that cost about a second at each of the 20 bias points, and it took the whole noise set at ff_cold to 227 s against the aim of 3 minutes. Removing blocks one at a time showed the MIM bank's switch nodes as the cause: with the bank left out, or with its eight switch nodes given a starting guess (0 V for a set bit, vdd for a clear one), the first Newton attempt converges.

Every noise deck now carries a `.nodeset` for the bank's switch nodes from its band code. A nodeset is only a starting guess, so the operating point is unchanged.

With the nodeset and a shorter well run the set takes 168 s at ff_cold.
