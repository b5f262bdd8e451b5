# Divider bench far over its time budget

The chain, the CML buffer and the kit cells of the bench simulate at about 1 to 2 ns of circuit time per second of wall time on one thread at tt (12 ps steps), slower when the machine is shared. The bench needs about 5.2 us of circuit time for two cycles of every modulus from 16 to 63 and 208 modulator cycles at each of N = 30.6 and 30.5 + 2^-12, so it takes roughly 45 to 90 minutes a corner against a budget of 3. The bench is kept at those counts because fewer modulator cycles would not cross 31/32 often enough.
