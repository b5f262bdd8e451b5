# Phase-domain oscillator 0.1% off the whole deck at ff_cold

With the repaired lock judge the loop bench stops at ff_cold: the curve fitted to the oscillator-only points lies 1093 ppm below the whole transistor deck's free run at the same vctrl (0.552 V), outside the 0.1% bound. Matching time steps, later windows, the pump held off in the free run and the real filter on vctrl in the calibration points brought it down from -1258 ppm but no further. Loading the buffer with the real divider chain and output gate instead of its 50 fF estimate moved the calibration points by only 56 ppm, so the estimate is not the cause, and it was kept because the whole chain made each point four times slower.

Two further attempts were run and taken back (`signoff sim signoff/olovar.toml loop --corner CORNER --samples 0`):

1. The curve was offset to the whole deck's free run at the lock voltage and checked by a second free run at the settling run's start, with every window moved from 24 to 36 ns. At ff_cold the free run's halves still differed by 276 ppm (298 ppm from 24 ns), so the oscillator had not settled there and the bench stopped. At ss_hot the offset curve held at the settling start (-713 ppm), but the offset (1854 ppm) moved the lock voltage by 67 mV, the transistor run then started within 0.01 ns of the lock offset, and no cycle had the 0.5 ns of error that the charge test needs, so the run could not show a correction.
2. The free-run halves track the varactors' bias nodes, which settle over hundreds of nanoseconds after start-up (the open item on varactor bias settling), so a later window only narrows them slowly.

The next steps are initial conditions for the slow bias nodes taken from a settled oscillator, and a placement run with the pump on, so that the transistor run starts its planned 1.5 ns late wherever the lock voltage falls.
