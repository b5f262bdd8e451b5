# MASH 1-1 started from zero stays in a 30/31 pattern

With both accumulators reset to zero, the modulator at N = 30.6 gave only 30 and 31 for the first 2000 cycles, and at N = 30.5 + 2^-12 the first 32 came at cycle 127. A divider bench of about 100 cycles would then never cross the 31/32 boundary that it is meant to test. The cause is the second accumulator's start value, which sets the phase of a nearly periodic carry pattern that the 1-LSB dither takes thousands of cycles to break. The accumulators now reset to 0x555555 and 0xAAAAAA, and both ratios give 29 and 32 within the first 12 cycles (5 and 4 times in the first 60). The Python reference (`model.mash`) was used to scan the start values, and `tests/test_mash.py` checks that 32 appears within 100 cycles at both ratios.
