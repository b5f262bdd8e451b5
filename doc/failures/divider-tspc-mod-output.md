# TSPC cell held its modulus line high

The first cut of div23_tspc stopped dividing: mod0 stayed high and fo0 stayed low in a 3.2 GHz run at tt (quick deck with fixed modulus 45). The 9-transistor TSPC flop gives the value of its first stage at the clock edge, and that stage is inverting, so the modulus flop built on a clocked nand2 held !(mod_in*q) and not mod_in*q. With m stuck high and p0 high the swallow term held q low for good. The flop output is now named mx and a static inverter makes m from it.
