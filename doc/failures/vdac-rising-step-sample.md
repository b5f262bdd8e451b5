# DAC output stops rising in one mismatch sample

With each trial code held 480 ns, the pump bench's mismatch sample 1 at tt gave a restore error of 654.7 mV, in the clean-clone runs of 0c21184 (with the reworked divider) and of a7fa10f (without it). The record at 0.502 V came out right (code 7, -9.0 mV). In the record at 0.771 V the first trial code, 32, put vset at 0.830 V, above C1, so the bit was dropped and code 16 put vset at 0.634 V. The waveform then showed vset near 0.627 V to the end while the control went on through the trial codes 24, 28, 30 and 31, every later bit was kept, and the records at 1.035 and 1.291 V ended at code 63 and restored about 0.635 V.

## Cause

The DAC was not at fault. The record run's control stops the transient at each read instant, and in that sample the stop at 10.7195 us (bit 4 of the record at 0.771 V), set while the run stood at 10.2295 us, never fired. The run went on to its end at 34.66 us with code 16 applied. Every later stop was then set in the past, which ngspice ignores with only a warning ("would set breakpoint in the past, ignored"), each later `resume` returned at once, and each later decision read q at the run's last point. The trial codes 24 to 31 were altered in after the run had ended, so they never reached the waveform.

It was reproduced on the tree of 67de038 with the 480 ns timing and the bench's read checks of 628343e (signoff sim signoff/olovar.toml pump --corner tt --samples 2 -j 2, in a scratch checkout): sample 1's record run printed the reads of record 1 at 10.2295 us and then at 34.66 us, the warning for the stop at 11.2095 us, and restore errors of -9.0, -137.4, -400.4 and -654.7 mV. Why the equality stop at 10.7195 us was stepped over in this sample alone was not established.

## Fix

The record run echoes the instant that each stop reached, and the bench fails where one differs from its plan by more than one source edge (100 ps) or where the log holds the warning (failure note "Record run read past its stops"). Each stop is now `stop when time ge`, which cannot be stepped over, and is deleted by its number once it has fired. The 480 ns timing was withdrawn for this sample. It is no longer needed, because the DAC now settles within the logic's 240 ns at the slow-cold crossing (failure note "restore: DAC too slow for the record at the slow-cold crossing").
