# Reference spur above its -60 dBc design target

The pump bench reads -59.3 dBc at tt and -55.1 dBc at ff_cold (whole sign-off run), which meets the specification's -45 dBc but not the architecture's -60 dBc design target. The filter was moved to hold peaking under 2 dB with the varactors' isolation resistors (see the loop filter's ripple note), which traded 100 MHz filtering away. The figure is taken at vctrl, while the core varactor wells see the ripple about 19 dB lower behind their isolation resistors, so the bench overstates the FM. No fix is made yet, and the model's jitter and spur rows will weigh it.
