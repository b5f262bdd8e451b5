# Model bench over its CPU budget

The model bench took about 8.0 CPU-minutes at tt without samples in the clean-clone run of d57e167, and its three corners and five mismatch samples are budgeted 30 CPU-minutes together. Most of a run is oscillator points, each a 6 ns transient at 6.5 ps: 102 at tt, and 71 to 82 in a sample, because a sample calibrates the spur ratios on its own oscillator. Mismatch moves the oscillator too much to leave it out: at tt the points of sample 1 lie 4198 ppm below the nominal run's at the same codes and those of sample 2 lie 163 ppm below (`signoff sim signoff/olovar.toml model --corner tt --samples 2 -j 1` at 67de038).

Three parts of the run changed no figure. The group select measured all four groups at every bracketing band, while the gain rises with the group, so no group above the first whose gain reaches 80 MHz/V can lie nearer the target. The band search was started from all sixteen codes at the preset, while its first three steps only land on the even codes. A sample measured the filter of every band and group it chose, while its spur stepping uses the noise point's filter alone.

The group select now measures groups 0 and 1 and each further group only while the last gain is below the target, and all four where the measured gains do not rise. The search starts from the seven even codes, and a sample measures one filter. Replayed on the points of the run above, the shortened select picks the same band and group for all 265 nominal ratios and the 127 spur and noise ratios of each sample. The nominal runs then took 70, 65 and 87 points at tt, ss_hot and ff_cold and the five samples 46 to 52, with every printed figure unchanged at tt, ss_hot and ff_cold and in samples 1 and 2 (`signoff sim signoff/olovar.toml model --corner tt --samples 5 -j 1` and `--corner ss_hot,ff_cold --samples 0`, at 03dabff).

The runs took 83.5 CPU-minutes on a machine shared with other simulations. Scaled by the loop bench's ratio to its clean-clone time, or from the clean-clone 8.0 CPU-minutes at tt by the points removed, that is about 32 to 33 CPU-minutes, still about 10% over the budget. What is left is the oscillator points that the calibrations visit, the charge-kick run of the noise bench and the stepped loop of the spurs and relock in Python, which sets every sample's 126 fractions at about 30 CPU-seconds.
