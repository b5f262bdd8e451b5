# DAC output stops rising in one mismatch sample (open)

With each trial code held 480 ns, the pump bench's mismatch sample 1 at tt gave a restore error of 654.7 mV, in the clean-clone runs of 0c21184 (with the reworked divider) and of a7fa10f (without it). The record at 0.502 V came out right (code 7, -9.0 mV). In the record at 0.771 V the first trial code, 32, put vset at 0.830 V, above C1, so the bit was dropped and code 16 put vset at 0.634 V. From then on vset stayed near 0.627 V while the trial codes rose through 24, 28, 30 and 31, so every later bit was kept, the record ended at code 31, and the preset restored 0.634 V. The records at 1.035 and 1.291 V ended at code 63 and restored 0.635 and 0.636 V in the same way. The other four samples gave 4.6 to 8.2 mV.

It was reproduced by rerunning that sample's record deck from the run folder of 0c21184 with vset, C1, vctrl, q, the half-code line and the preset written out (ngspice -b in a copy of the folder, SPICE_USERINIT_DIR set to the run's spice folder).

The same draw gave 9.0 mV with 240 ns a trial code in the clean-clone run of b5401c4, with the same netlist and seeds, so the longer hold brings the stuck state on. Why the DAC's output cannot rise from about 0.63 V after a longer hold at a low code is not yet found. The logic keeps 240 ns, and the slow-cold case that the longer hold was meant to mend stays on the open list.
