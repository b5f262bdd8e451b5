# Phase-domain oscillator 0.1% off the whole deck at ff_cold

With the repaired lock judge the loop bench stops at ff_cold: the curve fitted to the oscillator-only points lies 1093 ppm below the whole transistor deck's free run at the same vctrl (0.552 V), outside the 0.1% bound. Matching time steps, later windows, the pump held off in the free run and the real filter on vctrl in the calibration points brought it down from -1258 ppm but no further. Loading the buffer with the real divider chain and output gate instead of its 50 fF estimate moved the calibration points by only 56 ppm, so the estimate is not the cause, and it was kept because the whole chain made each point four times slower.

Two further attempts were run and taken back (`signoff sim signoff/olovar.toml loop --corner CORNER --samples 0`):

1. The curve was offset to the whole deck's free run at the lock voltage and checked by a second free run at the settling run's start, with every window moved from 24 to 36 ns. At ff_cold the free run's halves still differed by 276 ppm (298 ppm from 24 ns), so the oscillator had not settled there and the bench stopped. At ss_hot the offset curve held at the settling start (-713 ppm), but the offset (1854 ppm) moved the lock voltage by 67 mV, the transistor run then started within 0.01 ns of the lock offset, and no cycle had the 0.5 ns of error that the charge test needs, so the run could not show a correction.
2. The free-run halves track the varactors' bias nodes, which settle over hundreds of nanoseconds after start-up (the open item on varactor bias settling), so a later window only narrows them slowly.

## Cause

Both decks started the tank from unequal initial voltages (0.9 and 0.5 V in the oscillator points, 0.9 and 0.3 V in the whole deck). The operating point charges the MIM capacitors that couple the varactor gates to the tank at those voltages, so when the tank settles to its own common mode each gate is left tens to hundreds of millivolts off its bias, unequally on the two sides. The gates recover through 63 kOhm (eight high-poly units) on about 5.8 pF, about 370 ns, so the whole run reads a frequency set by the start. At ff_cold (band 2, group 1, vctrl 0.56 V) moving the second initial voltage from 0.5 to 0.3 V alone moved the 24 to 36 ns window by 1175 ppm, and in a 300 ns run the frequency was still rising by 40 ppm/ns. Two smaller causes added to it. The oscillator points held the pump's output at vctrl from a source while the free run let the filter float, so vctrl sagged by 13 mV in one and 22 mV in the other during start-up and the wells lagged vctrl by different amounts. The points also used a tighter tolerance (reltol 1e-4) than the whole deck (1e-3, KLU), which changed the mean time step and with it the trapezoidal rule's slowing by several hundred ppm.

## Fix

Both decks now start with the tank at its operating point and a differential kick of 1 mA for 100 ps, which leaves the common mode alone. The two gates of a pair then stay equal, and the window's frequency drifts by about 10 ppm/ns instead of 27 ppm/ns from 24 to 36 ns (scratch runs of 150 ns at ff_cold). The gates still settle towards their bias over microseconds after any start, which remains listed as varactor bias settling. The oscillator points disable the pump and let the filter float from the lock voltage as the free run does, use the same solver settings, and take the window's own mean vctrl as the point's abscissa. Each window's frequency has the trapezoidal rule's slowing, w^2 sum(h^3) / (12 sum(h)) over its own time steps, taken out. In scratch runs at ff_cold the oscillator-only deck and the whole deck then read the same vctrl (0.5425 V) and differed by 253 ppm, with window halves of 54 and 103 ppm. The loop bench at ss_hot (`signoff sim signoff/olovar.toml loop --corner ff_cold,ss_hot --samples 0`) gave +212 ppm against +1190 before, with halves of -24 ppm.
