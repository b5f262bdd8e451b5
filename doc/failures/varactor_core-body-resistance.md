# varactor_core: low Q from a single wide instance

The first core varactor used one pfet_01v8 instance per unit (w = 384, nf = 32). The oscillator's differential swing fell from 1.1 V to 0.55 V at band 15 with vctrl at 0.4 V, and an ac run of the varactor chain alone showed a parallel resistance of 380 ohm at 3 GHz, a Q near 1.8.

The kit model sets rbodymod = 1 with fixed body resistances (rbpb = 50 ohm and the like) in every instance, whatever its width or finger count. In accumulation the varactor's charge flows through that resistance, so a unit of about 1 pF sees some 30 ohm in series (Q of 1.6 at 3 GHz for w = 384, against 59 for w = 10). Splitting the finger count does not help, because the resistance belongs to the instance.

Each unit is now repeated as 20 um instances, and the chain's parallel resistance at 3 GHz is 6.9 kohm at vctrl 0.4 V and 31 kohm at 1.3 V (tt), well above the tank's 180 ohm. The cross-coupled pairs and the bank switches are split the same way because their drain junctions charge through the same resistance. The run that showed it was an ac sweep of varactor_core at tt, 0.2 to 1.5 V of vctrl.
