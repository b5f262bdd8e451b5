# bias: mirror error from the consumers' low port voltage

A pfet_01v8 diode needs about 1.3 V of source-gate voltage at these currents (its threshold is near 1 V at l = 0.5 to 1 um), so the ib_cp, ib_tail and ib_cml ports sit at 0.25 to 0.45 V. The first nfet mirrors (l = 1 um) had their diode at 0.78 V against outputs near 0.45 V, and ib_cp came out at 19.15 uA for a 19.8 uA reference.

The mirrors now use l = 2 um, which brings ib_cp to 19.5 uA at tt. The remaining error follows the consumers' own diode size, so each consumer should keep its diode wide enough that its port stays above about 0.3 V. The run that showed it was the bias bench at tt.
