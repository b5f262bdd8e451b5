# oscillator: held codes lose the ratio after about 30 C of drift

The calibration keeps band and group and then holds them through lock and standby, while the tank moves by -258 ppm per degree at fixed codes at tt (band 8, 0.85 V): about 127 MHz over -40 to 125 C, against 55 to 61 MHz that one band tunes over vctrl 0.4 to 1.3 V. Every bench calibrates and measures at one temperature, so none showed it. The bench vco_drift now calibrates 29.2, 29.9 and 30.6 at the corner's temperature and holds the codes at -40 and 125 C: at tt (6441371) all six cases miss, by 32.7 to 36.5 MHz at -40 C and 43.0 to 57.5 MHz at 125 C (row held_codes_drift). The kept codes reach their ratio for 27 C of cooling and 33 C of warming at worst over tt, ss_hot and ff_cold.

Where the drift comes from was read at the oscillator's balance point (small signal, with the product's bias): over -40 to 125 C the cross-coupled pairs add about 168 fF, the core varactors take away about 69 fF, and the parked svar units and the MIM bank add about 6 fF. The pairs are the main source, and the core varactors, whose gate biases are fixed fractions of vdd, already cancel about 36 ppm per degree.

Attempt 1, varactor biases that follow the pfet threshold. With ideal temperature-dependent tap sources in a copy of the tree (an experiment only), gate biases of the core and the svar units that follow the threshold (-1.67 mV a degree) took band 8 from -257.9 to -293.7 ppm per degree, and the same taps moved opposite to the threshold gave -232.5, with the held margins at the range ends moved by at most 3 MHz. A circuit for the parked units alone (a pfet of a varactor unit's size one threshold above a string tap, with its own enable) gave -252.3 ppm per degree, held_unreached still 6 at tt, 3 at ss_hot and 3 at ff_cold, and was not kept. A bias change alone removes a few percent of the drift; holding the codes over the whole range needs about 85 ppm per degree or less.

Attempt 2, a tracking varactor on a slow second control voltage. A cell of 70 pfet_01v8 units a side, split between two gate biases so that the range does not go flat at one temperature end, coupled by MIM and fed through 0.41 MOhm and 9.8 pF (about 7 us), moved band 8 by -112.5 to +229.9 MHz at -40 C and -201.4 to +119.1 MHz at 125 C for vtrack 0.4 to 1.3 V at tt. It added about 1.42 pF to the tank: the band plan fell by 485 to 643 MHz (range_high 2.547 GHz), startup_gain_b15 fell from 5.69 to 3.27 at tt, and one 6-bit DAC code moved the tank by 5.2 to 8.7 MHz against the 3 MHz that a step in lock may take. The MIM bank's fixed part holds only 0.39 pF, so the plan cannot be recentred around such a cell with the 1.0 nH coil.

A group or band change in lock cannot cover the drift either: the three svar units move the tank by 10 to 24 MHz at the preset over the three corners, and a band step of 22 to 30 MHz is 0.7 to 1.3% of the output. The remedy left is the one that the architecture names for what the oscillator cannot hold: a lower drift of the cross-coupled pairs, and a tracking port whose steps stay within 3 MHz, in a tank rebalanced for its capacitance, with the logic stepping it in lock. It stays on the open list with these attempts.
