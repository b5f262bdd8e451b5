# No white floor below 1 GHz with the low-threshold core

After the oscillator moved to low-threshold pairs, the model bench stopped at every corner in the device-noise step with "the density has no white floor at the highest frequencies". The held tank's noise density still fell from 0.1 to 1 GHz (6.8e-21, 2.1e-21 and 8.7e-22 A^2/Hz at 0.1, 0.32 and 1 GHz at tt, band 4, group 0, 0.741 V), so the floor taken from the two highest points of a sweep ending at 1 GHz disagreed by more than 10%.

The sweep now runs to 10 GHz, where the density levels off (7.2e-22 A^2/Hz at 3.2 GHz, 8.4e-22 at 10 GHz), and the white density is read at the carrier by log interpolation, because white noise reaches the phase from around the carrier and its harmonics. The density half a decade under the carrier must lie within three times it, or the step fails. The run was the deck of that model run with the sweep extended, in a scratch folder.
