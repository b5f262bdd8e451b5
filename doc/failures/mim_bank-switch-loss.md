# mim_bank: switch resistance in the band 15 loss

With the low-threshold core the start-up gain in band 15 at vctrl 0.4 V and ss_hot came out at 2.8 to 2.9 in scratch runs, against the 3 required. In band 15 every bit is on, and each bit's MIM pair sits in series with its switch, so the switch resistance adds to the tank's loss. Those scratch runs drove the bank gates at 1.0 V rather than at vdd, which overstates the switch resistance, so their absolute gains are low.

Every switch is now twice as wide (560, 280, 140 and 70 um), and the fixed capacitor was trimmed for the extra off-state capacitance. In the same scratch setup the gain went from 2.86 to 3.19 at the same core current. The bench, which drives the gates from vdd, gives 3.45 in band 15 at ss_hot. The runs that showed it were ac runs of band 15 at ss_hot in a scratch folder, then `signoff sim signoff/olovar.toml vco --corner ss_hot`.
