# logic: recount kept the search's pair after a group change

The recount after the group select counted the same two bands that the group-0 search had bracketed, now in the chosen group, and only judged the smaller error against half a step. A group moves the tank's frequency at the preset as well as its gain: at ff_cold, groups 1 to 3 of band 10 run 7.9, 15.7 and 23.6 MHz below group 0 at 0.883 V, against band steps of 17 to 20 MHz. A target near the upper band of the pair then lies outside the pair in the chosen group, and the logic raised cal_fail or kept a band that was not the nearest.

The logic bench did not show it because its plant took every group to tune about 0.9 V, so a group changed only the slope. Its oscillator is now the vco_groups bench's table of every band and group at the calibration's DAC voltages and a grid from 0.4 to 1.3 V (make group-table), and its cold starts cover 29.2 to 30.6 in steps of 0.1 at tt, ss_hot and ff_cold, judged by the row logic_cold_starts. A further case, recount_walk, takes a linear table whose group 3 runs 1.44 band steps below group 0 at the preset. On the logic before the fix the row read 3: ff_cold at 29.4 kept band 9 at 11.8 MHz off where band 8 was 7.3 MHz off, and ff_cold at 29.6 and 29.8 raised cal_fail, as did recount_walk (`signoff sim signoff/olovar.toml logic`, failures = 9 of 67). With that table tt at 29.4, ff_cold at 29.2 and ff_cold at 30.2 lock on today's logic, because their search pairs already straddle the target in the chosen group.

The recount now counts the kept band in the chosen group and then its neighbours one band at a time towards the target until two counts straddle it or band 0 or 15 is reached, and keeps the smaller error of the last two. The model's calibration and the loop and pump benches' copies of it walk the same way. The row reads 0 after the fix, and recount_walk walks from band 8 to band 6. The gap and out-of-range cases still raise cal_fail, once the gap case's table is moved so that no band or group reaches within 22.5 MHz of its target on the measured curves.

The truer plant also shows that the group select's fixed step of 3/16 of group 0's gain a group does not fit every corner: the measured step is 3.0/16 at tt, 3.5/16 at ss_hot and 2.75/16 at ff_cold. Four cold starts (ss_hot at 29.6 to 29.8, ff_cold at 29.3) keep a group 7 to 10 MHz/V farther from 80 MHz/V than counting each group would, so logic_bench stands on the open list with gain_at_lock.
