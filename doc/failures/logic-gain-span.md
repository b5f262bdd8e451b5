# logic: group choice biased by the new DAC's gain span

When the DAC's taps moved to vdd (24.5 + code) / 114.5, the gain codes became 20 and 46, which span 0.409 V at 1.8 V, while the default gain target and the hop prediction still took the span as 0.4 V (28 codes of the old DAC). Each group's gain was then read 2.2% high, enough to tip the choice between two groups near 80 MHz/V: the logic bench's listed misses went from 2 to 11, most of them group 0 at 72 MHz/V chosen over group 1 at 84.7 MHz/V at tt (`signoff sim signoff/olovar.toml logic`).

The default target is now 1339 counts (80 MHz/V over the 26 codes), the hop prediction multiplies by 26/4 instead of 28/4, and the bench judges the logic's choice over the same span. The listed misses are back to the two ff_cold cases, where the DAC's codes follow the 1.89 V supply.
