# noise bench: low-frequency device noise is not flicker alone

The held-tank .noise runs show a density that falls as about f^-0.8 from 10 kHz to 100 kHz, as f^-2 from 0.3 to 3 MHz and reaches a white floor near 300 MHz. The excess below a few megahertz is the bias chain's noise, multiplied by the tail mirror and filtered by the tail's RC (about 95 kOhm and 5.2 pF, 0.3 MHz). A single flicker/f term can't follow that bend, and the first fit (least squares on the relative error) put the white floor at 0.6 of its true value to make up for it.

The fit now takes white as the floor at the two highest frequencies (0.3 and 1 GHz, which must agree within 10%) and flicker as the geometric mean of (S - white) f where S is at least twice white. At tt the fitted curve is within a factor of 10.7 of the density at every frequency from 10 kHz up, high near 1 MHz and low near 100 kHz. The oscillator bench prints that factor, and the noise document gives it at every corner.

The proper remedy is a noise model of the tail in the phase-domain model (its pushing of the frequency times its own filtered spectrum), which the interface to the model does not carry yet.
