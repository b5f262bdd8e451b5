# noise bench: kicks walked off their planned phases

The kick run places its kicks from the period of a short free run. The first version took that period from the second half of a 3.5 ns warm-up, while the swing was still settling, and then ran about 100 cycles. The kicks stepped by 0.043 of a cycle instead of 0.05, so the twenty kicks covered 0.02 to 0.86 of the cycle and left a gap of 0.16 cycle around the peak of the sensitivity. The linearity check compares each double kick with the single kicks interpolated at its phase, and across the gap the interpolation missed the peak, so the check reported 2.317 and 1.946 times the single shift and stopped the run (tt, band 6, group 0, vctrl 0.823 V).

The oscillator's period also keeps drifting after the swing has settled, by about 0.05% over the next 30 ns, as the varactor gates' bias recovers through its resistors. The warm-up is now 4.5 ns and the period comes from the last three cycles of the free run, which runs at the same 1.6 ps step as the kick run. The kicks now land from 0.025 to at least 0.982 of the cycle, with gaps of 0.027 to 0.052 of a cycle at the three corners, and the double kicks give 1.999 and 1.964 times the single shift at tt.

The same first run also put the first double kick 3.05 cycles after the last single kick, because its planned phase lay earlier in the cycle. The schedule now adds a cycle wherever the planned phase goes backwards, so every kick has at least four cycles to settle.
