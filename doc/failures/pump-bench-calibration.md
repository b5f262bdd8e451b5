# Pump bench stopped by the loop bench's settling check

The pump bench first took its band, group and gain from the loop bench's own calibration. Once that calibration began to refuse any fit point whose frequency window had not settled within 250 ppm between its halves, the pump bench stopped before its deck at ff_cold (264 ppm, band 2, group 1, 0.7 V), at the slow-cold crossing (378 ppm, band 9, group 0, 0.5 V) and then at tt (488 ppm, band 4, group 1, 0.5 V). The loop bench needs that check because its fit becomes the settling run's oscillator. The pump bench uses only the band, the group and the gain at lock, which a few hundred ppm does not move (a band step is about 1%, and the gain comes from points 0.4 V apart).

The pump bench now makes the same search, group choice and five-point fit with its own oscillator deck (bias, oscillator with its coil, cml2cmos and the idle pump, 16 ns at a 4 ps step, frequency after 8 ns), and prints the largest difference of the halves at the fit points as osc_halves_ppm.
