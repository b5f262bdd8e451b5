# Phase-domain oscillator 0.1% off the whole deck at ff_cold

With the repaired lock judge the loop bench stopped at ff_cold: the curve fitted to the oscillator-only points lay 1093 ppm below the whole transistor deck's free run at the same vctrl (0.552 V), outside the 0.1% bound. Matching time steps, later windows, the pump held off in the free run and the real filter on vctrl in the calibration points brought it down from -1258 ppm but no further. Loading the buffer with the real divider chain and output gate instead of a 50 fF estimate moved the calibration points by only 56 ppm, so the stand-in load was not the cause.

The oscillator-only points now give only the curve's shape. Its offset is taken from the whole deck's free run at the lock voltage, and a second free run, at the settling run's start voltage and side by side with the first, must then agree with the offset curve within 0.1%. The buffer in the calibration points now drives the divider's first cell and the open output gate, its real next stages. The cause of the offset between the two decks is not found yet.
