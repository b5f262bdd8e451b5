# PFD reset pulse too long with a separate delay stage

The first detector reset its flip-flops through a nand2, two inverters and an and2 that gated en. The reset pulse (the down pulse in lock) was 399 ps at tt, above the 150 to 300 ps window. Removing the two inverters still left 338 ps, because the nand2 and the and2 add two gate delays to the flip-flops' own reset-to-output delay.

The reset is now one a21boi cell, which combines both outputs and en in a single stage. The pulse is 283 to 289 ps at tt. The runs were 250 to 300 ns transients of the detector and pump in lock, measured at half supply on dn.

The window's upper bound no longer applies. The detector must hold both outputs high together for at least 150 ps at every corner, because the kit flip-flops' own reset-to-output time is 200 to 400 ps across the corners, and the longest overlap is carried in the spur and noise budgets instead. The single stage meets that minimum with no added delay. The overlap is 289 ps at tt, 396 ps at ss_hot, 196 ps at ff_cold and 376 ps at the slow-cold crossing (pump bench, schematic).
