# vdac: slow tap node between codes

With 3.5 um string units (580 kOhm in all) the tap settled to 1 mV only 280 to 330 ns after a code change with the preset switches open, because the worst tap sees about 145 kOhm against 0.3 pF of input pair gate. The units are now 1 um long (250 kOhm, 7 uA), which brings the unloaded settling to 140 to 165 ns at tt.

The run that showed it was the unloaded part of the DAC transient at tt and ss_hot.
