# oscillator: top band short of 3.06 GHz at ff, 125 C, 1.89 V

At fixed vctrl the tank's frequency falls with temperature (about -0.8 MHz a degree) and with the supply (about -200 MHz/V at ff and 125 C), and the fast process with low passives does not make it up, so band 0 at 1.3 V runs at 3.0381 GHz at ff, 125 C, 1.89 V (vco bench, 3 to 6 ns window). The corners pair ff with -40 C, and the earlier crossings run took fast and hot only at 1.71 V, where the top held with 15 MHz to spare. The row range_high_ff_hot (ff_cold's process, supply and passives at 125 C) now judges that end, and range_low_slow_cold the bottom at ss, -40 C, 1.71 V.

Over every crossing of 1.71 and 1.89 V with -40 and 125 C the top band spreads from 3.0381 GHz (ff with low passives, 125 C, 1.89 V) to 3.3428 GHz (ss with high passives, -40 C, 1.71 V), 10.0%. The range needs the top at least 3.06 GHz where it is lowest, and the divider's speed row at the slow-cold crossing counts right only up to 1.2 times a top band of 3.3475 GHz, where it is highest. That window is 9.4% wide, narrower than the spread, so no shift or widening of the band plan meets both rows.

Three banks were tried at the deciding crossings with the vco bench. Each bit's MIM pair and switch scaled together, with the fixed MIM reduced:

| Bank, fixed part | Top at ff, 125 C, 1.89 V | Other figure |
|---|---|---|
| 6% larger, 0.32 pF | 3.061 GHz | slow-cold top 3.380 GHz |
| 8% larger, 0.27 pF | 3.080 GHz | bottom at ss with low passives, -40 C, 1.71 V, 2.951 GHz |
| 30% larger, 0.21 pF | 3.0861 GHz | range held at all 20 crossings, bottom at most 2.8999 GHz, slow-cold top 3.424 GHz |

The third went through a clean-clone .ci/run (45bd4b0): the divider's speed check at the slow-cold crossing, asked at 4.11 GHz, gave no value, and bandwidth_low fell to 0.528 MHz at ff_cold and 0.630 MHz at ss_hot, with peaking at 1.93 dB at ff_cold, because the larger bank lowers the gain at lock in the outer bands. It was reverted. The row stays open until the tank's drift and pushing are lowered (held_codes_drift) or the chain is faster at the slow-cold crossing.

A fourth attempt came from the drift repair's smaller pfet pair (failure note oscillator-temperature-drift, 85fcfb5), under which the band plan falls far less with temperature: the top reached 3.2215 GHz at this crossing and 3.2553 GHz at the slow-cold one. It cost bandwidth_low at ff_cold (0.634 MHz) and the chain's count at 1.2 times the ss_hot top (3.829 GHz), and was reverted with it (dd158ab).
