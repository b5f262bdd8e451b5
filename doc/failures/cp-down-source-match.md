# Pump down source lost its match at low vctrl

The first pump had plain mirrors for both sources (L = 1 um). Its up and down currents differed by +1.9% at vctrl 0.4 V and -3.8% at 1.3 V at tt, a 5.6% span against the 2% limit. Doubling L to 2 um only narrowed the span to 4.7%.

The up current moved by 0.7% over the range, so the down source was the cause. Its drain sits at about vctrl, so its drain voltage swings from 0.38 to 0.88 V while the diode that sets its gate sits at its own gate voltage, and the nfet's output conductance at these low overdrives is large.

The down source now has a cascode, and the reference diode has a matching replica cascode, so the diode and the source see the same drain voltage (about 0.28 V). The match is -0.6% to -1.4% over vctrl 0.4 to 1.3 V at tt. The runs were static sweeps of the pump copy (dc on the output from 0.3 to 1.4 V) in a scratch deck with a 20 uA reference.
