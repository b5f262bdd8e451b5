# Divider rework too costly for sign-off

The reworked buffer and chain of merge 17f805c met their targets: the buffer clocks at the slow-cold crossing with the tank's input admittance within 0.75% in conductance and 1.1% in capacitance of the first cut's, and the chain counts right at 1.2 times the top band at ss_hot (3.788 GHz) and at the slow-cold crossing (4.017 GHz). Its moduli bench (every modulus once, high and low in turn, and 4 and 8 modulator cycles, at 50 steps a 3.2 GHz period with the real loads on mod0) gave 0 count errors at tt, ss_hot and ff_cold, but took 44.7, 50.7 and 55.0 CPU-minutes, against 25 for all three corners. Its slow-cold count row would have added one more such run.

Cause: the moduli bench runs about 23 ms a step at 6.25 ps, about twice the first deck's cost a step at 12 ps, and its step count is twice the first deck's. KLU with trtol held at 7 (`set xtrtol=7`, which XSPICE's bridges otherwise cut to 1 for the whole circuit) took a 40 ns piece from 185 to 126 s and is in the rework.

Fix: none yet. The rework was taken out of sign-off again in fab7cdb, and the first deck stays. Its own cost was measured again on the tree of fab7cdb (`signoff sim signoff/olovar.toml divider --corner tt`): 23 minutes on one thread, not the 9.5 CPU-minutes the open list carried. The loop deck also needs the TSPC nodes' initial charge (divider-loop-operating-point) before the rework can return. Open list: divider_bench, divider_speed_margin, crossing_slow_cold_buffer.
