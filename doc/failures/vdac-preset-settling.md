# vdac: slow settling into the loop filter

With 60 uA tails the buffer slewed 125 pF at 0.5 V/us, and a step from code 0 to code 63 took 2.8 us to settle within 5 mV at tt. The tails were raised to 120 uA. What remains is set by the pump's preset switches, about 2.5 kOhm at 1.2 V, which give a 0.3 us time constant with C1. Full-range steps still take 1.3 to 2.4 us over the corners, while a restore step of 30 mV settles in about 1 us.

The run that showed it was the DAC transient at tt with the preset switches and the filter of the pump as load.
