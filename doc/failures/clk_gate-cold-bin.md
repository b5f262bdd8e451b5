# clk_gate: model bin that fails at -40 C

An nfet of w = 5.6 um in two fingers (2.8 um a finger) stopped the ff_cold transient with BSIM parameter errors (u0 negative at -40 C). The post script then read the previous run's waveforms and printed plausible but stale figures. The device was restored to 3.6 um fingers, and the scratch scripts now delete the old waveform file and stop on a fatal message before measuring.

The run that showed it was the gate transient at ff_cold, 3.2 GHz.
