# vco_core: tail gate charge at standby exit

With the enable on the tail's gate, the gate sits at vdd in standby while the filter capacitor (5.2 pF) holds the diode's voltage. At exit the gate's own 2.5 pF was shared with the filter, which rose from 0.62 to 0.82 V at tt. The tail current fell to under 1 mA, the kicked oscillation died out, and after 400 ns the core still drew only 2.1 mA against 5.4 mA, recovering with the filter's 0.5 us time constant.

The filter resistor is now shorted by a transmission gate while en is low and for about 110 ns after it rises, timed by a 130 kohm and 1.3 pF delay and two inverters. The diode then recharges the shared node within about 20 ns, and the oscillator reaches full swing 40 to 80 ns after exit. The bias node itself dips by about 60 mV and recovers over a microsecond, so the core current runs about 13% high (6.1 mA) for the first microsecond at tt. The runs that showed it were transients of 0.4 and 1.2 us at tt, band 8, vctrl 0.85 V, with en stepped at 5 ns, in a scratch folder.
