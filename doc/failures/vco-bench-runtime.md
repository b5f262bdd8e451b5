# vco bench: sweep over its time budget

The sweep runs 65 transient points (every band at vctrl 0.4 and 1.3 V in group 0, and every group at 0.5, 0.9 and 1.3 V in bands 3, 6 and 9) plus four ac runs. With 7 ns points at a 6 ps step it took 194 s at tt and 313 s at ff_cold on one thread, against a budget of 180 s a corner.

Each point now runs 6 ns at 6.5 ps (50 steps a cycle at 3.05 GHz) with reltol = 2e-3, and group 0 at 1.3 V is taken from the range sweep. A check at band 15 and band 9, vctrl 0.4 V, at ss_hot and ff_cold moved the frequency by under 0.6 MHz against the longer runs, and the two halves of each window agreed within 0.03%. The bench then took 175 s at tt, 136 s at ss_hot and 269 s at ff_cold while the machine was shared with other runs, so ff_cold is still over the budget. The larger swing at ff_cold costs more Newton iterations a step. The runs that showed it were `signoff sim signoff/olovar.toml vco` at each corner.
