# Loop bench over its CPU budget

The loop bench took 16.7 CPU-minutes at tt in the clean-clone run of d57e167, and its three corners are budgeted 40 CPU-minutes together. In the run folders of `make lock` (`signoff sim signoff/olovar.toml loop --corner tt`, schematic, on a machine shared with other runs) the settling run held 37% of the bench's run time, the transistor run 32%, the free run 11% and the oscillator points of the calibration 17%.

The calibration now measures the gains of groups 0 and 1, and a further group only while the last gain is below 80 MHz/V, because each group switches one more svar unit onto vctrl and the gain rises with the group. At tt that drops four 10 ns points (2.7% of the run time) with the same band, group and figures. The settling run, the transistor run and the free run keep their definitions, and they alone come to about 13 CPU-minutes at tt, so the three corners stay over the budget. The 50 steps a reference cycle of the settling run, its 900 cycles and the transistor run's 6 ps step and 12 ns start-up were left as they are, because each sets a judged figure.
