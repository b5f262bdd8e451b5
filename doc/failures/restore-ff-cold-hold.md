# restore: C1 read 0.053 V at every record at ff_cold

At ff_cold the record's operating point failed Newton, both gmin steppings and source stepping, and ngspice fell back to its transient operating point. That fallback does not apply .ic, so C1, the pump output and vctrl, which have no DC path with the pump disabled and the preset open, took the value that leakage gave them (0.053 V), and the comparator, the record and the restore worked from there. The pump, the filter and the hold were not at fault. It was found in the run log of the pump bench at ff_cold (signoff sim of the pump bench at ff_cold, samples 0).

The bench now ties C1, the pump output and vctrl to the held voltage through ideal switches while hold_on is high, so every operating point holds them whatever method finds it. The lock run is held the same way until 40 ns, where the preset held it before.
