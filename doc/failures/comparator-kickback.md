# comparator: kickback and state memory

At the first transient the latch returned 1 for every -2 mV input. The latch's input devices coupled about 10 mV of kickback onto the 40 kOhm preamplifier outputs during integration, which is more than the amplified input. The set-reset latch that held q also loaded the two latch outputs differently in each state, which favoured the previous decision.

The latch input devices were halved, 32 fF MIM capacitors were placed on both preamplifier outputs, and equal inverters now sit between the latch and a NOR set-reset pair. All 40 decisions at +-2 mV over 0.4 to 1.3 V are right at tt, ss_hot and ff_cold. The run that showed it was the comparator transient at tt.
