# divider: the chain counts wrong just above its checked speed, and not in order of frequency

The speed check runs the chain at one frequency, 1.2 times the corner's top band, with the buffer driven at the tank's measured amplitude and common mode. Under the oscillator cores tried for the drift (failure note oscillator-temperature-drift), which moved the top band and the tank's swing, the check gave the following (signoff sim signoff/olovar.toml divider_speed --corner ss_hot -j 1 on 85fcfb5 and on two variants of it).

| Crossing | Check at | Tank amplitude, common mode | Chain | Cells 1 to 4 alone |
|---|---|---|---|---|
| ss_hot, 125 C | 3.7841 GHz | 0.554 V, 0.506 V | right | right |
| ss_hot, 125 C | 3.8293 GHz | 0.585 V, 0.523 V | wrong | right |
| ss_hot, 125 C | 3.8318 GHz | 0.536 V, 0.494 V | wrong | right |
| ss, -40 C, 1.71 V | 3.8667 GHz | 0.630 V, 0.546 V | wrong | right |
| ss, -40 C, 1.71 V | 3.9116 GHz | 0.656 V, 0.560 V | right | right |
| ss, -40 C, 1.71 V | 3.9272 GHz | 0.607 V, 0.532 V | right | right |

With the present core the chain counts right at 3.788 GHz at ss_hot (clean-clone run of fefcad9), and with the other cores' drive it failed 1.1% higher, so the margin there may be little more than the 20% asked. At the slow-cold crossing it counted wrong at a frequency below two at which it counted right, with every cell right alone each time, so a pass at one frequency does not show the chain right below it, and the drive moves the result. The cause is not found yet; the wrong count comes from the cells together, not from one cell's speed. Fix: none yet. The speed sweep of make divider-full (1.1 to 1.6 times the top band) at the drive of each crossing would show where the chain fails; it stays on the open list (divider_speed_window).
