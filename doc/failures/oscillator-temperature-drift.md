# oscillator: held codes lose the ratio after about 30 C of drift

The calibration keeps band and group and then holds them through lock and standby, while the tank moves by -258 ppm per degree at fixed codes at tt (band 8, 0.85 V): about 127 MHz over -40 to 125 C, against 55 to 61 MHz that one band tunes over vctrl 0.4 to 1.3 V. Every bench calibrates and measures at one temperature, so none showed it. The bench vco_drift now calibrates 29.2, 29.9 and 30.6 at the corner's temperature and holds the codes at -40 and 125 C: at tt (6441371) all six cases miss, by 32.7 to 36.5 MHz at -40 C and 43.0 to 57.5 MHz at 125 C (row held_codes_drift). The kept codes reach their ratio for 27 C of cooling and 33 C of warming at worst over tt, ss_hot and ff_cold.

Where the drift comes from was read at the oscillator's balance point (small signal, with the product's bias): over -40 to 125 C the cross-coupled pairs add about 168 fF, the core varactors take away about 69 fF, and the parked svar units and the MIM bank add about 6 fF. The pairs are the main source, and the core varactors, whose gate biases are fixed fractions of vdd, already cancel about 36 ppm per degree.

Attempt 1, varactor biases that follow the pfet threshold. With ideal temperature-dependent tap sources in a copy of the tree (an experiment only), gate biases of the core and the svar units that follow the threshold (-1.67 mV a degree) took band 8 from -257.9 to -293.7 ppm per degree, and the same taps moved opposite to the threshold gave -232.5, with the held margins at the range ends moved by at most 3 MHz. A circuit for the parked units alone (a pfet of a varactor unit's size one threshold above a string tap, with its own enable) gave -252.3 ppm per degree, held_unreached still 6 at tt, 3 at ss_hot and 3 at ff_cold, and was not kept. A bias change alone removes a few percent of the drift; holding the codes over the whole range needs about 85 ppm per degree or less.

Attempt 2, a tracking varactor on a slow second control voltage. A cell of 70 pfet_01v8 units a side, split between two gate biases so that the range does not go flat at one temperature end, coupled by MIM and fed through 0.41 MOhm and 9.8 pF (about 7 us), moved band 8 by -112.5 to +229.9 MHz at -40 C and -201.4 to +119.1 MHz at 125 C for vtrack 0.4 to 1.3 V at tt. It added about 1.42 pF to the tank: the band plan fell by 485 to 643 MHz (range_high 2.547 GHz), startup_gain_b15 fell from 5.69 to 3.27 at tt, and one 6-bit DAC code moved the tank by 5.2 to 8.7 MHz against the 3 MHz that a step in lock may take. The MIM bank's fixed part holds only 0.39 pF, so the plan cannot be recentred around such a cell with the 1.0 nH coil.

A group or band change in lock cannot cover the drift either: the three svar units move the tank by 10 to 24 MHz at the preset over the three corners, and a band step of 22 to 30 MHz is 0.7 to 1.3% of the output.

Attempt 3, a smaller pfet pair. Experiment copies at tt (band 8, 0.85 V) found where the drift comes from. The low-threshold pfet's threshold falls from 0.46 to 0.12 V over -40 to 125 C, and its gate capacitance over the swing rises from 1.11 to 1.32 pF a side. Holding that threshold at its 27 C value took the drift from -257.9 to +101.3 ppm per degree, holding the nfet's gave -172.2, and an ideal fixed tail current gave -264, so the tail current is not the cause. With the frequency put back by a capacitor, pfet pairs of 768, 512, 384, 320 and 256 um a side gave -258, -152, -96, -67 and -37 ppm per degree. A core with a pfet pair of 288 um, an nfet pair of 512 um for the start-up gain, a tail of 1608 um (about 6.7 mA) and 0.76 pF fixed in the bank (85fcfb5) gave -46.4 ppm per degree and no unreached case at tt, none at ff_cold calibrated at -40 C, and 3 at ss_hot calibrated at 125 C (5.6 to 9.3 MHz at -40 C), and the top band reached 3.2215 GHz at ff, 125 C and 1.89 V. It was reverted (dd158ab), because bandwidth_low fell to 0.634 MHz at ff_cold, where the least gain at lock fell to 53.5 MHz/V, and the chain counted wrong at 1.2 times the band top at ss_hot (3.829 GHz). With the tail at 5.7 or 6.2 mA and 0.80 or 0.84 pF fixed, bandwidth_low stayed at 0.629 to 0.641 MHz at ff_cold, so the swing is not the cause; the likely one, not yet shown point by point, is that the lock points move along curves that bend when the band plan moves (gain_at_lock). The core also drew 6.24 mA at tt, 11.2 mW against the 10 mW line of the oscillator.

Attempt 4, a tracking capacitor bank, on the oscillator alone (branch try/trk-port3, 235c814, not merged). A cell of 127 switched MIM units (three binary inputs under fifteen segments of eight, 4.4 fF a unit at tt, switches at the band bank's width per fF) replaced the bank's 0.39 pF fixed part. With the code free, the held band and group reached their ratio inside vctrl 0.5 to 1.2 V in all 12 cases at the temperature ends of tt, ss_hot and ff_cold. Steps were monotonic and at most 3 MHz in the lock range, 3.51 MHz at the top of band 0 at the slow-cold crossing. The span was 235 MHz in band 8 at tt, and ss_hot cooled to -40 C needed code 127, the end. The cell at mid-code adds 42 to 59 fF more than the fixed part it replaces, so the plan fell by about 1% (range_high_ff_hot 3.012 GHz) and startup_gain_b15 fell to 3.31 at ss_hot. A live step spiked the frequency by 6 to 17 MHz for about 2 ns and settled over 30 to 50 ns through the pull-up resistors. held_codes_drift stays at 6, because no logic steps the code in lock yet.

Left: both together. A lower drift of the pairs needs the gain at lock held first (gain_at_lock), since any move of the band plan at ff_cold moves bandwidth_low, and a tracking bank then needs only the drift that remains, with the logic stepping it in lock as the architecture describes.
