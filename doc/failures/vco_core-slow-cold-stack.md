# vco_core: tail in triode at ss, -40 C and 1.71 V

At the slow-cold crossing the first core (nfet_01v8 and pfet_01v8 pairs at l = 0.15 um, a pfet tail of 480 by 0.5 um behind a 400 um series enable switch) could not hold its bias. At the zero-swing point the pairs' thresholds (1.1 V for the tail's pfet, about 0.85 V for the pair's) left the tail 37 mV of drain-source voltage against a saturation voltage of 0.32 V, so only 1.0 mA flowed and the start-up gain in band 15 at vctrl 0.4 V was 1.16. Oscillating, the amplitude still rose by 2 to 4% after 3 ns.

The series switch is gone: the enable now parts the tail gate from its RC filter with a transmission gate and pulls the gate to vdd, so the filter stays charged by the diode in standby. The pairs are nfet_01v8_lvt (384 um a side, l = 0.15 um) and pfet_01v8_lvt (768 um a side, l = 0.35 um, the shortest the kit allows), and the diode and tail are 16 and 896 um at l = 0.35 um, which brings the tail's saturation voltage to about 0.2 V at the crossing. The margin above saturation at the zero-swing point is now 0.12 V at the crossing and 0.38 V at ss_hot.

The low-threshold pfet pair puts about 0.5 pF more on the tank, most of it only at full swing, so the fixed MIM capacitor went from 1.26 to 0.39 pF to keep the band plan. Pair width beyond this did not raise the start-up gain in band 15 at ss_hot (2.49 to 2.53 for nfet 384 to 640 um, in scratch runs whose bank gates were driven at 1.0 V), because the added capacitance lowers the tank resistance as fast as the transconductance grows. The runs that showed it were ac and transient runs of band 15 at vctrl 0.4 V in a scratch folder at the crossing, ss_hot, tt and ff_cold, then `signoff sim signoff/olovar.toml vco` at each corner.
