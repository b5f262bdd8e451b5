# vco bench: group bits lost to output redirection

The group sweep set its thermometer bits with `let th2 = $grp > 2`. In an ngspice control block the `>` is taken as output redirection, so the comparison was never made, only grp0 followed the loop and groups 1, 2 and 3 gave identical frequencies. The bits are now set with the `gt` operator. The run that showed it was the first full vco sweep at tt, where the group 1 to 3 results matched to 0.1 MHz.
