# vco bench: points over two workers

The bench now runs five vctrl points a band in all 16 bands, every group at 0.7 and 1.1 V in the bands that reach 2.92 to 3.06 GHz, the older gain points in bands 3, 6 and 9, and two supply points, about 170 transient points a corner. As one deck this would take over 8 minutes at tt. The command bench splits the points over two ngspice runs, first the a-priori points and then the lock-band groups, which it picks from the first runs. It still takes 5 minutes at tt, 4.5 at ss_hot and 9 at ff_cold with the machine shared, over the 3 minutes planned a corner, because ff_cold reaches 10 lock bands and its larger swing costs more Newton iterations a step. The runs that showed it were `signoff sim signoff/olovar.toml vco` at each corner.
