# restore: vctrl drifted after a short hold between records

With the four records in one run and C1 tied to each new voltage for 100 ns, vctrl fell by 20 mV within 200 ns of the release at 0.77 V (tt), while C1 held, so the later records read as not held. The step of vctrl couples into the varactors' bias nodes, which take microseconds to return through their isolation resistors and pull vctrl back through the same capacitance. The first record, which starts from an operating point, was not affected.

Each later record is now held for 4 us. The errors then agree within 0.16 mV with runs that start every record from its own operating point (pump bench at tt and ff_cold), which cost 7 s more a record at ff_cold.
