# vco bench: sign-off sweep over its CPU budget

The vco bench that sign-off ran at every corner swept 169 oscillator points at tt: five vctrl points in every band, every group at 0.7 and 1.1 V in the bands that can lock, every group in bands 3, 6 and 9 and two supply points. The open list gives 8.7 CPU-minutes at tt timed alone, and it took 19.1 CPU-minutes (1148 s, 657 s wall) at tt on the shared machine at a load near 9 (`signoff sim signoff/olovar.toml vco --corner tt -j 1`, OLOVAR_JOBS=2, commit 67de038). The budget is 12 CPU-minutes for all three corners, and the step response and the start-up settling must still fit in it. Only 32 of the points feed a row.

The sign-off bench now runs every band in group 0 at vctrl 0.4 and 1.3 V, with the start-up gain's ac runs and the zero-swing operating points, and the rest of the sweep is the bench vco_full, run by `make vco-table`. At tt, ss_hot and ff_cold every point, tail and ac file of the trimmed bench is byte for byte the file of the same name in the full sweep (`make vco-table`, commit 4ffe247), so the range figures are the same. The trimmed bench took 207 s at tt, 254 s at ss_hot and 368 s at ff_cold on the same shared machine (commit e1995c8), 15 to 18% of the full bench at tt, which took 1148 and 1374 s in two runs there. These are 3.5, 4.2 and 6.1 CPU-minutes, 13.8 for the three corners, so the bench is still over its line at that load. Each point's 6 ns transient is the whole of the cost, and a shorter window or a coarser step would change the figures that the rows judge.
