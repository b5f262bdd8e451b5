# PFD reset pulse too long with a separate delay stage

The first detector reset its flip-flops through a nand2, two inverters and an and2 that gated en. The reset pulse (the down pulse in lock) was 399 ps at tt, above the 150 to 300 ps window. Removing the two inverters still left 338 ps, because the nand2 and the and2 add two gate delays to the flip-flops' own reset-to-output delay.

The reset is now one a21boi cell, which combines both outputs and en in a single stage. The pulse is 283 to 289 ps at tt. The runs were 250 to 300 ns transients of the detector and pump in lock, measured at half supply on dn.

The single-stage reset still misses the window at ss_hot, where the pulse is 396 ps (pump bench at ss_hot, whole sign-off run). The kit flip-flops' own reset-to-output delay dominates there, and the larger dfrtp_2 and dfrtp_4 were slower. A transistor-level flip-flop with a faster reset path is the likely fix. The reference spur still meets its row at ss_hot (-64.9 dBc).
