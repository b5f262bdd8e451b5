# restore: DAC too slow for the record at the slow-cold crossing

At ss, -40 C and 1.71 V the restore error reached 47.8 and 23.8 mV at the held voltages of 0.78 and 1.03 V, with codes 32 and 48 in place of 28 and 45. Each miss follows a trial code above the last one: after a step from code 8 to 32 vset reached 0.758 V of 0.829 V in the 240 ns that the logic gives, and after a step from 32 to 48 it reached 1.021 V of 1.075 V, so C1 still lay above vset and the bit was kept. Steps down settled in time, and the comparator itself decided 0.44 mV from its threshold in 0.95 ns at that crossing. The same runs with the earlier comparator on vset gave the same waveform within 1 mV, so its input capacitance is not the cause. The earlier bench started every record from an operating point at the first trial code and allowed 340 ns from each trial code to the clock, so it never asked for such a step in 240 ns. Enabling the DAC at the start of the record, as the logic does, left code 32 at 0.786 V after 239 ns.

It was found by the pump bench at the slow-cold crossing (signoff sim of build/crossings/olovar_crossings.toml pump --corner ss_cold). It lies in the DAC's rising settling at the slow-cold crossing, which the logic's wait of 24 cycles assumes to be 165 ns at worst, and it is not fixed here.

## Attempt

The logic held each trial code 48 reference cycles (480 ns) in place of 24. The pump bench at the slow-cold crossing (signoff sim of build/crossings/olovar_crossings.toml pump --corner ss_cold, with the bench's calibration fixed as in the failure note "Pump bench calibration missed the band at the slow-cold crossing") then gave codes 8, 28, 45 and 63 and a restore error of 5.5 mV at worst, and the three corners gave 5.97, 5.46 and 8.18 mV (signoff sim signoff/olovar.toml pump --corner tt,ss_hot,ff_cold -j 3 --samples 0). The clean-clone run of a7fa10f, however, gave 654.7 mV in mismatch sample 1 at tt, where the DAC's output stuck on a rising step (failure note "DAC output stops rising in one mismatch sample"). The same draw gives 9.0 mV with 240 ns, so the timing went back to 240 ns and this case stays open.
