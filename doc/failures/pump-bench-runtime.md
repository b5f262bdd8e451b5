# Pump bench over its time budget

Once the vctrl DAC (296 transistors) and the comparator joined the deck, the pump bench took 3 min 38 s at tt against a budget of 3 min. Most of the time went into solving the whole deck at every step, in the lock run at 50 ps and in the two oscillator runs at 6 ps.

The deck now uses the KLU solver, the lock run is 185 ns (six reference periods measured after 125 ns), and the static sweep has five points. The bench takes 144 s at tt, 179 s at ss_hot and 149 s at ff_cold, with unchanged figures.
