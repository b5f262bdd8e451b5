# vdac: long pfets barely conduct

The first buffer bias used a pfet diode of l = 1 um in series with the reference resistor. In the kit's models pfet_01v8 has a threshold near 1 V at that length (0.7 V at l = 0.15 um), so the branch settled at 1.6 uA instead of 10 uA and the pfet input pair could not serve codes near 0.4 V.

The reference now drops one nfet diode across 14 resistor units, and every pfet in the bias and the pfet pair is 0.25 to 0.35 um long. The run that showed it was an operating-point check of the DAC at tt, code 32.
