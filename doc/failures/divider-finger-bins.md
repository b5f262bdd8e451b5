# Kit nfet with several fingers carried a fraction of its current

The CML tail of cml2cmos ran at 287 uA instead of 1.2 mA at tt, with its drain at 55 mV, because the input pair (w=6 l=0.15 nf=2) conducted 143 uA at a gate-source voltage of 1.0 V. An operating-point check of single devices at tt showed the nfet_01v8 at l=0.15 with 3 um fingers (w=6 nf=2) giving 35 uA where w=3 nf=1 gives 130 uA at the same bias, and w=6 nf=3 or w=6 nf=6 stopping the run with a negative mobility (u0) at the binning step. Devices with 2 um fingers at nf=2 and 4 um fingers agreed with one finger. The pair is now w=6 nf=1, and every multi-finger device of cml2cmos has been checked on its own.
