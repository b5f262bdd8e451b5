# Record and restore runs over the pump bench's time budget

The first record and restore run took 28 s of analysis for each held voltage (3123 time points at about 9 ms each), so the four held voltages alone would have used most of a corner's four minutes. The reference and divider clocks kept running through the run, although the detector was disabled, and a maximum step of 2 ns set most of the points.

The clocks now stop for the record and restore runs, and the maximum step is 10 ns, while the comparator clocks and code changes still set their own breakpoints. One run takes 10 s (1187 points) at tt, and its restore error moved from -4.4258 to -4.4257 mV. The runs that showed it were single record and restore runs at tt, 0.497 V held, before and after the change.
