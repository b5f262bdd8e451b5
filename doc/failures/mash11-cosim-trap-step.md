# Time step too small at a clock breakpoint in the co-simulation deck

With `method=trap` and the default reltol of 1e-3, `benches/cosim_example.sp` stopped at 45 ns with "Timestep too small ... trouble with node vsel#branch", on the third clock edge after the modulus lines began to switch. Gear ran through, and so did trap with reltol tightened to 1e-4, which the deck now sets. The node named in the message is only the last source in the list, not the cause. The failure was seen with kit buffers behind the dac_bridges, and a deck with plain resistors as loads ran at the default tolerance.
