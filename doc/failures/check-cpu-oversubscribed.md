# make check oversubscribed its cores

The clean-clone `make check` of 261e0b4 took 504.3 CPU-minutes on 8 cores, about twice what its benches took when run alone: the loop bench 52 CPU-minutes at tt there against 27.3 in a run of that corner beside three other benches (be877f8), and its transistor run 38.2 ms a step under load (03dabff) against 11.9 to 14.3 ms alone.

Cause: signoff ran a bench on each of the 8 cores and each command bench kept two simulations going, so up to sixteen full-chip ngspice runs shared 8 cores, and the time slicing between them lengthens each step. Six copies of a 20 ns piece of the transistor run side by side, on 8 cores, took 90 to 108 CPU-seconds each against 93 alone, so runs up to the number of cores cost little; sixteen copies of a small ring oscillator deck took 20% more each than one alone. Sixteen full-chip runs at once were not measured apart from make check itself.

Fix: the Makefile's signoff target sets OLOVAR_JOBS to 1, so each bench keeps one simulation going and no more simulations run than there are cores. The divider and settling decks also restore ngspice's default trtol (`set xtrtol=7`), which their XSPICE bridges cut to 1 for the whole circuit (divider note, section 4; loop bench note, section 5). The clean-clone run of b4c9733 then took 132.8 CPU-minutes and 32.0 minutes, with the loop bench at 14.7 CPU-minutes at tt against 52 before. A second clean-clone run, of 4ef1705 with the same benches and figures, took 213.5 CPU-minutes and 50.8 minutes in a slower hour of the same shared machine (one oscillator point 5.2 CPU-seconds alone earlier in the day, 7.7 then), so the check fits its budget only where the machine runs as fast as in the first run (open list, check_cpu_time).
