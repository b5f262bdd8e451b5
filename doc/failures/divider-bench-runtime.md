# Divider bench far over its time budget

The bench runs at about 0.5 ns of circuit time per second on one thread at tt. A run holds about 750 transistors (the chain, the CML buffer, the clock gate, the modulus register and its kit buffers, the clock trees on mod0 and the bias block with its consumers' input devices), and the time step is at most 6.25 ps, 50 a 3.2 GHz period. In an 8 ns run ngspice took 1392 steps and 5661 iterations, and 9.4 s of its 14.2 s went to evaluating the devices, so the time follows the transistor count and the step.

Every modulus twice (96 cycles, 1.19 us of input) and 16 modulator cycles at each of the two ratios, with the speed sweep, add up to about 1.9 us of circuit time, about 65 CPU minutes a corner, or about 22 minutes on three workers against 6. The following were tried:

| Change | Effect |
|---|---|
| start-up before the source runs cut from 20 to 6 ns (the chain counts from 1 ns) | 170 ns less a corner |
| pump and oscillator loads of the bias block cut to the devices on its lines, and the detector to the flop that fout clocks | about 150 transistors fewer |
| `bypass=1`, KLU named | no gain (19.3 and 20.4 s against 17.5 s for the same 8 ns, two runs sharing the machine) |
| modulator cycles cut from 30 to 16 a ratio | still one 31/32 crossing each way at both ratios |

The fixed-modulus sweep alone needs about 40 CPU minutes and cannot be shortened without dropping a modulus. At tt, on two workers and a machine shared with about eight other simulations, the fixed runs took 515 to 950 s each and the modulator runs about 460 s, and the eight runs up to the 3.6 GHz speed point about 40 minutes. The bench's limit in the configuration is 60 minutes.
