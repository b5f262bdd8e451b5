# comparator: preamplifier common mode collapsed

The first preamplifier loaded its two outputs with long diode-connected devices. With only one input pair conducting, the pair's 5 uA overwhelmed the diodes and the outputs fell to 0.19 V at an input of 1.37 V (ff_cold), where the gain dropped to 0.02.

Each output now has a poly resistor to vdd and one to vss (about 40 kOhm at vdd/2), so the common mode moves by at most 0.2 V and the gain stays between 1 and 2.4. The run that showed it was an operating-point sweep of the comparator over the input range at all three corners.
