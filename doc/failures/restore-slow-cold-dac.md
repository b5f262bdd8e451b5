# restore: DAC too slow for the record at the slow-cold crossing

At ss, -40 C and 1.71 V the restore error reached 47.8 and 23.8 mV at the held voltages of 0.78 and 1.03 V, with codes 32 and 48 in place of 28 and 45. Each miss follows a trial code above the last one: after a step from code 8 to 32 vset reached 0.758 V of 0.829 V in the 240 ns that the logic gives, and after a step from 32 to 48 it reached 1.021 V of 1.075 V, so C1 still lay above vset and the bit was kept. Steps down settled in time, and the comparator itself decided 0.44 mV from its threshold in 0.95 ns at that crossing. It was found by the pump bench at the slow-cold crossing (signoff sim of build/crossings/olovar_crossings.toml pump --corner ss_cold).

## Cause

A code reaches the buffer through six series transmission gates of minimum size and standard threshold. Near 0.8 V at that crossing the nfet half has its source 0.8 V above its body and the pfet half 0.9 V of gate drive, so both sit at their thresholds and the path from the string to the tap is hundreds of kOhm. When the pfet input pair of the buffer turns off on a rising code, its tail node jumps to vdd and couples a kick into the tap through the pair's gate capacitance, which then drains back through that path over about a microsecond. The buffer's standard nfet half also left its tail in triode (0.11 V across it at 0.83 V), so only a starved pair drove vset in the middle of the range.

## Fix

Every gate of the tree is now low-threshold (nfet_01v8_lvt 1 by 0.15 um, pfet_01v8_lvt 2 by 0.35 um), and the buffer's nfet half is a low-threshold pair with low-threshold mirror loads, which doubles the voltage across its tail at 0.84 V (0.21 V against 0.11 V) and keeps its drains high enough at 1.3 V. The standard pfet half stays for the bottom of the range, because no single low-threshold pair spans 0.4 to 1.3 V at 1.71 V (0.58 V of gate-source voltage for the nfet and 0.53 V for the pfet at 20 uA in 40 um at ss, -40 C). The logic keeps 240 ns a trial code.

In scratch transients of the DAC with the comparator and the pump's preset switches as its load at ss, -40 C and 1.71 V, the worst error 240 ns after a code change fell from 33.5 mV (code 0 to 32) to 1.7 mV, and code 63 rose from 1.276 to 1.282 V. The pump bench's restore_error_slow_cold row (signoff sim signoff/olovar.toml pump -j 2 on commit 77756dc, which also enables the DAC as each record starts) then gave codes 8, 27, 45 and 63, restore errors of -1.3, -1.4, +1.9 and +1.6 mV, and a DAC step probe 0.34 mV short of code 32 and 0.11 mV short of code 48 at the instant the logic reads the comparator.

## Attempts

A hold of 480 ns a trial code gave 5.5 mV at the crossing and 5.5 to 8.2 mV at the three corners, but was withdrawn after a mismatch sample at tt gave 654.7 mV (failure note "DAC output stops rising in one mismatch sample", whose real cause lay in the bench). Low-threshold tree gates of minimum width left 6.6 mV after 240 ns, and 1.8 mV at twice the width. A one-level decode with a low-threshold gate a tap left 1.6 mV but doubled the DAC's simulation time, and a low-threshold nfet pair with standard mirror loads put code 63 at 1.204 V (failure note "DAC top code with a low-threshold nfet pair").
