# Extension switched in the wrong cycle

A cycle-level model of the chain (every cell clocked from the previous output, register delays of 0.3 to 6 input periods) showed that a modulus word and extension bit applied straight from a register on mod0 give wrong cycles at 31/32 crossings unless the register settles within one input period, which a kit flop cannot do at 3.2 GHz. Every cell now takes its p in a latch that closes at the start of its own modulus window, and the extension bit is retimed by a flop on the fourth cell's modulus line. A bypassed fifth cell is held with q low and m high, and its p latch stays open. With the first and second cells clocking the next cell on the falling edge of q, the model gave no error over 150 random words from 16 to 63 (28 to 32 weighted) for cell delays of 0.1 to 1.8 input periods, register delays of 0.3 to 5 periods and a retiming flop delay of up to 6 periods. Retiming on mod0 itself failed once the flop's delay passed half an input period.
