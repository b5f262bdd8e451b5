# Phase-domain oscillator off the transistor loop by several hundred ppm

The settling run's oscillator is a quadratic fitted to calibration runs of the oscillator, and it ran 325 to 647 ppm away from the transistor deck's free run at the same vctrl. Nothing in the bench compared the two. Two causes were found.

The calibration runs used a 4 ps time step and the transistor deck 6 ps. The trapezoidal rule slows an LC tank by about (w h)^2 / 12, which is 490 ppm at 4 ps and 1100 ppm at 6 ps for 3.05 GHz, so the step sizes alone put up to 610 ppm between them. With both at 6 ps the fit was -28 ppm from the free run at tt (loop bench at tt).

The calibration runs were also measured from 8 to 16 ns, before the oscillator had settled at ss_hot. There the two halves of that window differed by 450 to 630 ppm, and the fit came out 792 ppm below the free run, which is measured from 12 to 25 ns and whose halves agreed within 24 ppm (loop bench at ss_hot). With the oscillator of later schematics the drift was still 50 to 80 ppm/ns at 12 ns, and the halves of a 12 to 24 ns window differed by 160 to 340 ppm at tt (band 4, loop bench at tt). The calibration runs now last 36 ns and are measured from 24 ns, the free run is measured over the same span, and every point of the fit and the free run stop the bench when their halves differ by more than 250 ppm.

The free run held only the detector off, so the bleed pulled the pump output and vctrl down by about 60 mV over 37 ns while the varactor wells lagged behind their isolation resistors. The free run then read 914 ppm faster than the fit at its mean vctrl at tt (band 4, loop bench at tt). The free run now disables the pump as well, so vctrl and the wells stay at the lock voltage.

The calibration runs held vctrl through 40 kOhm from a source, so the tank's ripple on vctrl was not filtered as the loop's C3 filters it. With the loop filter on vctrl and the pump's output held at vctrl, the fitted points rose by 180 to 440 ppm at ff_cold. The fit still lies 1093 ppm below the free run at ff_cold (vctrl 0.552 V, lock voltage 0.564 V, loop bench at ff_cold), so that corner remains outside the 0.1% bound and its cause is not yet found.
