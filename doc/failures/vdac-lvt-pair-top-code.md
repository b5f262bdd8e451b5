# vdac: top code short with a low-threshold nfet pair

With the buffer's nfet pair made low-threshold to keep its tail saturated in the middle of the range, code 63 gave 1.204 V in place of 1.276 V at ss, -40 C and 1.71 V. The pair's source rose with its lower gate-source voltage while its drains stayed a standard pfet diode below vdd (about 0.85 V), so near 1.3 V the pair went into triode and the buffer lost its gain. It was seen in a scratch transient of the DAC with the comparator and the pump's preset switches as its load.

The mirror loads of that pair are now pfet_01v8_lvt of the same size, which lifts the drains by about 0.3 V. Code 63 then gave 1.282 V in the same transient.
