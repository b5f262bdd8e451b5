# comparator: complementary input pairs leave a gap at the slow-cold crossing

The preamplifier summed an nfet and a pfet input pair into resistor loads at vdd/2. At 2.5 uA a pfet_01v8 of the pair's size needs 0.96 to 1.07 V of gate drive at ss and -40 C, so at 1.71 V the pfet pair conducts only up to an input of about 0.6 V, and the nfet pair needs about 0.75 V. At 0.85 V both tails were squeezed (the nfet tail node at 0.20 V, 12 mV across the pfet tail), so the gain there fell and the latch's offset came through. The same loads held the nfet pair's drains at 0.85 V, below its sources (0.89 V) at an input of 1.3 V at ff, 125 C and 1.71 V. The operating points were found with the comparator alone at the five corners and crossings, and the offset deck had only sampled 0.5, 0.9 and 1.3 V.

The first stage is now one pair of native nfets (nfet_03v3_nvt). Their gate-source voltage at 2.5 uA lies between -0.17 and +0.17 V over 0.4 to 1.3 V at every corner, so one pair with resistor loads to vdd (0.17 V drop) stays saturated from 0.36 to 1.45 V, and its offset does not change with the input level.
