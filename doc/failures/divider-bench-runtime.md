# Divider bench far over its time budget

The bench runs at about 0.5 ns of circuit time per second on one thread at tt. A run holds about 750 transistors (the chain, the CML buffer, the clock gate, the modulus register and its kit buffers, the clock trees on mod0 and the bias block with its consumers' input devices), and the time step is at most 6.25 ps, 50 a 3.2 GHz period. In an 8 ns run ngspice took 1392 steps and 5661 iterations, and 9.4 s of its 14.2 s went to evaluating the devices, so the time follows the transistor count and the step.

Every modulus twice (96 cycles, 1.19 us of input) and 16 modulator cycles at each of the two ratios, with the speed sweep, add up to about 1.9 us of circuit time, about 65 CPU minutes a corner. The sign-off bench may take 12. The following were tried:

| Change | Effect |
|---|---|
| start-up before the source runs cut from 20 to 6 ns (the chain counts from 1 ns) | 170 ns less a corner |
| pump and oscillator loads of the bias block cut to the devices on its lines, and the detector to the flop that fout clocks | about 150 transistors fewer |
| `bypass=1`, KLU named | no gain (19.3 and 20.4 s against 17.5 s for the same 8 ns, two runs sharing the machine) |
| modulator cycles cut from 30 to 16 a ratio | still one 31/32 crossing each way at both ratios |
| 20 steps a period in place of 50, default tolerance | 42 steps a period taken in place of 53, about the same time: the step is held by truncation error |
| relative tolerance 1e-2, 12 steps a period | 13 steps a period, 2.7 times faster; counts equal, mod0 and the clock within 4 ps of the 50-step run |
| relative tolerance 3e-2 | a further 30% faster, edges still within 4 ps at ss_hot |
| clock gate held shut and the modulator tree's leaves replaced by their input pins in the sweep | about a third faster; the gate's clock input and the root's load are unchanged |
| every modulus once, modulator runs of 4 and 8 judged cycles, three speed plateaus, all at 3e-2 and 12 steps | 9.7 and 9.8 CPU minutes at tt and ss_hot, but 25.3 at ff_cold, where 12.7 Newton iterations a step were spent on rejected steps |
| 16 steps a period | 9907 iterations at ff_cold for 30 ns against 18819, 7786 at tt against 6304: 11.3, 10.4 and 13.8 CPU minutes at tt, ss_hot and ff_cold |

The sign-off bench of commit 680a64d took the last row, at 16 steps a period with a relative tolerance of 3e-2, and needed 8.2 to 12.1 CPU minutes a corner.

## At 50 steps a period

The sign-off moduli bench must take at most a fiftieth of a period a step, and with the design review's loads (the register, the modulator's clock root, the detector's clock buffer, the clock gate and the bias block) a run holds about 810 device instances and 4063 circuit equations. A 40 ns piece of the first sweep run at tt (commit 9b9d04c's deck, cut at 40 ns and run by hand on a machine shared with about eight other simulations) gave the following, all at 6.25 ps steps at most.

| Settings | Steps (rejected) | Newton iterations | CPU (s) |
|---|---|---|---|
| trap, default tolerances (trtol cut to 1 by the XSPICE bridges) | 6688 (185) | 25763 | 185 |
| the same with `set xtrtol=7` | 6422 (0) | 24899 | 175 |
| default trtol of 1, reltol 1e-2 | 6422 (0) | 23500 | 171 |
| `set xtrtol=7`, reltol 1e-2, KLU | 6422 (0) | 23500 | 126 |

Device evaluation took two thirds of the time (4.6 to 4.8 ms an iteration) and the sparse solver's factoring a fifth, which KLU cut from 33 to 12 s. The step is held by the 50-step limit once trtol is back to 7, so a looser tolerance only saves iterations, 6% at 1e-2, and was not kept. The bench now runs with KLU and `set xtrtol=7` at default tolerances, about 2.75 CPU seconds a nanosecond of circuit time at tt.

The moduli runs need about 940 ns of circuit time a corner (every modulus once is 1896 input periods, the two modulator runs 4 and 8 judged cycles, and each of the four runs its start-up, the cycle in progress at release and the register's latency), and at 2.75 CPU seconds a nanosecond that is about 43 CPU minutes a corner. The bench took 44.7, 50.7 and 55.0 CPU minutes at tt, ss_hot and ff_cold (Olovar divider chain, section 5.4), against about 8 a corner that the budget of 25 for three corners allows. The run's circuit time follows from what the bench must count, and the cost of a step from the devices that the loads bring, so no setting of the simulator closes the gap; it stays open with these attempts. The speed check is a bench of its own, so the moduli bench holds no speed run.

## Floor of the sign-off bench (open)

The 44.7 to 55.0 CPU minutes above were measured while the machine was shared with about eight other simulations. The same bench on the same host with only the project's own runs took 18.8, 17.4 and 19.0 CPU minutes at tt, ss_hot and ff_cold (`make check` on a work tree of main with the rework, 180.8 CPU minutes in all), and 19.4, 18.7 and 20.0 with the sweep as one run in the clean-clone run of ad7ecfa, and the speed check 3.1 to 3.7 minutes a corner against 7.1 and 7.6 before. Over its whole runs the bench at tt took 1119 CPU seconds for 939 ns of circuit time, about 1.2 a nanosecond. A 12 ns piece of `moduli0` at tt, run by hand beside the bench with `rusage all`, gave the split: 727 MOSFETs and 4085 equations, 1937 time points of 6.2 ps (the step bound), 3.87 Newton iterations a point and 2.3 ms of device evaluation an iteration.

The chain and buffer hold 386 of the 727 MOSFETs. The loads that the design review asks for hold the rest: the six register flops and their buffers (204), the clock gate (57), the detector's flop (28), the two clock buffers (20) and the bias block (26). Looser tolerances cut the iterations by at most 16% (vntol 1e-4, abstol 1e-9 and reltol 1e-2 together, 7498 to 6288) and move the edges, so they were not taken.

Every modulus from 16 to 63 once is 1896 input periods, 592.5 ns at 3.2 GHz, and the two modulator runs judge 12 cycles, about 115 ns. At 1.2 CPU seconds a nanosecond that is 14.1 CPU minutes a corner before any start-up, and 42 for three corners, against the budget's 25 for the whole bench. The line of the budget table cannot be met with these loads at 50 steps a period, so the bench is trimmed to what it must count: the sweep runs as one run (one start-up and one release in place of two, 56 ns less a corner), and the modulator runs keep their 4 and 8 judged cycles.
