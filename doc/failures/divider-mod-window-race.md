# Modulus window sampled twice or missed

With fo0 equal to q, the chain gave 32 for modulus 31 and mod0 pulsed twice a cycle (3 and 29 input periods apart) in a 3.2 GHz run at tt (quick deck, fixed modulus). A cell samples mod_in at the edge after its q rises, and the next cell's modulus line changed 318 ps (rise) and 372 ps (fall) after the input edge, against a 312 ps input period, so the window covered two sampling edges. fo0 was made the inverse of q, so the second cell is clocked at the very edge where the first cell samples mod_in.

The same race then appeared one cell later at ss_hot. With all moduli bits low, the second cell never raised fout. mod2 rose 176 ps after fo1, and the two nand2 stages and the master latch needed about 250 ps more, against 368 ps left before the second cell's next sampling edge. The third cell is now clocked through a kit inverter from fo1, on the edge where the second cell samples mod2. A cycle-level model of the chain with this clocking gave no error for cell delays of 0.1 to 1.8 input periods.
