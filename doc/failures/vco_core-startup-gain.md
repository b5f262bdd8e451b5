# vco_core: start-up loop gain short at ss_hot

The first core (nfet pair w = 96 um, pfet pair w = 192 um, tail 50x) gave a small-signal loop gain of 2.17 at tt and 1.60 at ss_hot, against the 3 required at ss_hot. The loop gain is the tank's loss conductance with the core off against the net conductance with the core biased, at the tank's resonance, from two ac runs at band 8, vctrl 0.85 V.

At the balance point the pfet pair's threshold (about 0.72 V at l = 0.15 um) and the nfet pair's gate-source voltage leave the pfet tail in triode, so the bias current is set by the pair widths rather than by the mirror (2.3 mA at ss_hot for a 4 mA mirror). Doubling the pair widths (nfet 256 um, pfet 512 um) and raising the tail to 60x (w = 480 um) with a 400 um enable switch gave 3.11 at ss_hot, 4.30 at tt and 6.50 at ff_cold in the final bench runs. The extra device capacitance was taken out of the fixed MIM capacitor. The runs that showed it were the ac start-up runs at tt and ss_hot, then the vco bench at every corner.
