# Modulator clock lost behind a single clock buffer

With mod0 loaded by the modulus register, one clkbuf_4 driving the modulator's 78 flop clock pins (140 fF) and the detector's clock buffer, the modulator's clock never crossed half the supply in a 3.2 GHz run at tt. mod0 is high for about one input period (344 ps), and the clkbuf_4 output reached only 0.89 V in that time, so the modulator would hold its word for good. The register flops, clocked by mod0 itself, were unaffected. The modulator's clock is now a tree: a root clkbuf_4 on mod0 drives four clkbuf_4 leaves of 18 to 20 clock pins each. Its leaf then swings to 1.83 V, 310 ps after mod0 rises.
