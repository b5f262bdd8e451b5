# TSPC cell added cycles after a swallow at ss_hot

At ss_hot every odd modulus came out two input periods long (31 gave 33, 17 gave 19 in a fixed-modulus run). After a swallow, m of the first cell fell 160 ps after the input edge, only 40 ps before the clock fell, and the first stage of the period flop (three series pfets) then had about 115 ps to precharge xq. It reached 1.1 V, q rose only to 1.2 V and fo0 glitched, which the second cell counted. mx now drives only the m inverter (1.0/2.0) and the latch, mod_out is buffered from m through a small inverter, and the first-stage pfets are 2.5 um. The same run then gave 17.

The same race came back at 3.4 GHz, and the flop now gives m from its third stage with no inverter (divider-speed-margin).
