# Settling run three times slower than planned

The settling run instantiated the whole detector and pump core, including the vctrl DAC and the comparator. The DAC alone holds 296 transistors, which tripled the cost of every time step, and 700 reference cycles took over 20 minutes at tt (loop bench at tt, first full run).

The DAC and comparator are idle in lock, and the architecture's settling run keeps only the detector, pump, filter, bias and modulator on transistors. The core was split into loop_core (bias, detector, pump, filter) and pll_core (loop_core with the DAC and comparator). The settling run uses loop_core with vset grounded, as the disabled DAC leaves it, and runs in 4.6 minutes at tt. KLU halved the transistor run's cost per step as well.
