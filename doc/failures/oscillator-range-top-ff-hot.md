# oscillator: top band short of 3.06 GHz at ff, 125 C, 1.89 V

At fixed vctrl the tank's frequency falls with temperature (about -0.8 MHz a degree) and with the supply (pushing near -200 MHz/V), and the fast process with low passives does not make it up, so band 0 at 1.3 V ran at 3.0381 GHz at ff, 125 C, 1.89 V (vco bench, 3 to 6 ns window). The corners pair ff with -40 C, and the earlier crossings run took fast and hot only at 1.71 V, where the top held with 15 MHz to spare. The row range_high_ff_hot (ff_cold's process, supply and passives at 125 C) now judges that end, and range_low_slow_cold the bottom at ss, -40 C, 1.71 V.

The plan's span was the limit rather than its place: the vco bench at every crossing of 1.71 and 1.89 V with -40 and 125 C gave the highest bottom band at 2.8867 GHz (tt, -40 C, 1.71 V), so moving the whole plan up by the 37 MHz that the top needed would have lifted the bottom close to 2.92 GHz, and with ss devices against low passives at -40 C and 1.71 V the bottom was the binding end. A switch that is off still leaves its junctions in series with its MIM pair, so a larger bank also adds capacitance at band 0, and the fixed part has to give up more than the bank's growth suggests. Variants at the deciding crossings: the bank 6% larger with 0.32 pF fixed reached 3.061 GHz at the top; 8% with 0.27 pF reached 3.080 GHz but left the bottom at 2.951 GHz with ss and low passives; 25% with 0.21 pF left that bottom at 2.917 GHz; 30% with 0.19 pF gave 3.095 and 2.907 GHz.

The bank is now 30% larger (an LSB of about 82 fF differential, every switch scaled with its capacitor) with a fixed part of 0.21 pF. Over all 20 crossings of supply and temperature for tt, ss and ff with either passives the top band is at least 3.0861 GHz and the bottom band at most 2.8999 GHz, with the least overlap 31.95% (corner crossings note, section 3.2). The start-up gain in band 15 falls from 2.40 to 2.31 at ff with high passives, 125 C, 1.71 V, the crossing already short of 3.
