# Divider bench far over its time budget

The bench simulates at about 1.2 ns of circuit time per second of wall time on one thread at tt (12 ps steps, 430 transistors, a shared machine) and slower at ss_hot and ff_cold. Two cycles of every modulus from 16 to 63 and 208 modulator cycles at each of N = 30.6 and 30.5 + 2^-12 need 5.19 us of circuit time, so the bench needs roughly 70 minutes at tt against a budget of 3. A run through signoff at tt was stopped by its 30-minute limit before it printed a figure. The modulator cycle count is kept because fewer cycles would not cross 31/32 often enough. Shorter decks with the same circuit and register (30 moduli including every crossing type, and 55 modulator cycles) were used to check each corner.
