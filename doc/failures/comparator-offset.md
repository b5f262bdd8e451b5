# comparator: offset larger than the restore budget

The vctrl record compares C1 with the DAC, and the restore writes the code back through the DAC alone, so the comparator's offset adds to the restore error in full. The first comparator had latch input devices of 1 by 0.15 um behind a preamplifier gain of about 2.7, and a pfet input pair at the minimum length. The latch pair alone is estimated at 7.5 to 18 mV of offset at the input, against a 15 mV budget that already spends 8.3 mV on rounding.

The preamplifier's input pairs are now 16 um2 (nfet, 16 by 1 um) and 8 um2 (pfet, 32 by 0.25 um), the latch inputs 2 by 0.5 um, and the cross-coupled pair 0.3 um long. The kickback capacitors on the preamplifier outputs grew from 32 to 63 fF to hold the larger latch pair's kickback. The pump bench measures the offset from slow ramps of the input difference at 0.5, 0.9 and 1.3 V: at tt it is 0.16, 0.15 and -1.34 mV. Over the five fixed-seed mismatch samples at tt the worst offset of that instance is 6.9, 2.8, 9.6, 1.7 and 14.1 mV, and the restore error of the recording instance is 9.8, 7.1, 6.7, 7.8 and 18.1 mV, so the restore_error row is missed at sample 5 (signoff sim of the pump bench at tt with five samples).

The sizing is not enough. The preamplifier's gain of about 2 leaves the latch pair's and the regeneration pair's mismatch nearly unattenuated at the input. Storing the preamplifier's output offset on its kickback capacitors before the record (auto-zero), or a preamplifier gain near 10, are the next steps.

The preamplifier now has two stages ahead of the latch: a native nfet pair (240 by 0.9 um) into 79 kOhm loads to vdd, for a gain of about 4.5 over the whole input range, and an nfet pair (16 by 1 um) into 190 kOhm loads, for about 9 more. The latch's mismatch reaches the input divided by about 40, and the first stage's own spread is about 0.8 mV. At tt the second instance reads 0.19 to 1.69 mV over the five samples, and the restore error of the recording instance is 9.0, 6.4, 8.2, 4.6 and 7.3 mV (signoff sim of the pump bench at tt, five samples), so the row holds in every sample.
