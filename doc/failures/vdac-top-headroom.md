# vdac: buffer output short of the top code at 1.71 V

With the string spanning 0.404 to 1.307 V, the pump bench restored code 63 to 1.291 V at ss_hot and to 1.280 V at the slow-cold crossing (ss, 1.71 V, -40 C), against 1.307 V for an ideal string, 16 to 27 mV short. The likely cause is the buffer's headroom near the top of its range, where the pfet pair is off and the nfet pair works into pfet mirror loads. The operating point at code 63 has not been examined yet. The held voltages of the bench reach 1.286 V and still restore within 5.5 mV, because the record and the restore see the same compressed output, but a vctrl held above the top code's real output (about 1.28 V at 1.71 V and -40 C) cannot be restored within 15 mV.

The nfet half's mirror loads are now pfet_01v8_lvt, with a low-threshold nfet pair (failure note "restore: DAC too slow for the record at the slow-cold crossing"). At the slow-cold crossing code 63 restored to 1.2875 V (19 mV short), at ss_hot code 62 to 1.2845 V against 1.2918 V (7.3 mV short) and at ff_cold code 54 to 1.2909 V against 1.2958 V (4.9 mV short), in signoff sim signoff/olovar.toml pump -j 2 on commit 77756dc. The shortfall is smaller but not gone, so the case stays open.
