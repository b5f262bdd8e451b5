# restore: pump bench took 8 to 13 CPU-minutes a run

At ff_cold one run took 10.4 CPU-minutes: 4.6 in the fifteen oscillator points of the calibration and 5.8 in the pump deck, of which 212 s went to the three static sweeps and two operating points. The sweeps need only the pump copy, but the deck held the whole loop, DAC, comparator and oscillator beside it, and every point needed gmin and source stepping at ff_cold. Each oscillator point spent about 4.5 s on its operating point and ran 16 ns at a 4 ps step, started by an .ic across the coil that put 0.2 A into it, so its window still drifted by up to 270 ppm.

The pump deck now runs three times with only the parts that each run drives (static currents, lock run, record and restore), and the records share one run at a 50 ns maximum step, which moved their errors by under 0.01 mV against 10 ns. The oscillator is started by a current kick and runs 10 ns at a 6 ps step (7 ns for the band search), the group search measures the middle groups first, and the gain at lock takes two points instead of three. One run now takes 2.9 CPU-minutes at tt, 2.7 at ss_hot, 4.2 at ff_cold and 2.5 to 3.2 for the five samples (cpu_s of signoff sim of the pump bench), on a machine shared with other simulations. The lock run keeps its 50 ps step, because 100 ps moved pfd_reset_ps from 289 to 317 ps at tt.
