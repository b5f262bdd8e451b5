# Settling run's first error not the one planned

The loop bench plans the transistor run's start from the free run: the divider's first edge in the free run, plus the lock offset, plus the 1.5 ns of phase error that the lock judge asks for. The transistor run held the pump enabled from time zero, while the free run held it disabled so that the bleed would not move vctrl while the frequency was read. The two runs therefore started from different operating points: the bleed ran in one and not the other, and the divider's flip-flops settled differently, so its first edges did not fall at the same times in the two runs. The first error of the transistor run was therefore not the planned one, and the model, started at the planned error, was compared with a run that began somewhere else.

## Cause

The pump's enable was a constant of each run instead of a step in time, so the free run did not describe the start of the run that it planned.

## Fix

Both runs start from the same operating point with the pump and the detector off. The pump is enabled through a kit buffer 0.2 ns after the rising reference edge half a period before the detector, as the sequencer releases them, and the detector on the falling edge after it. The first error is now 2.4 ns at the first comparison, the 1.5 ns planned plus the bleed and the tank's start-up, which leave vctrl 25 to 45 mV below the lock voltage (loop bench, `signoff sim signoff/olovar.toml loop --corner CORNER`). The model starts from the run's own C1, pump output, vctrl and well voltages at the first reference edge, so it is compared with the run from the same state.

The model's start was mended in three steps, each judged by model_agreement at tt (loop bench): started from the lock voltage, its C1 step over the ten transistor cycles differed from the run's by 29.6%; started from the run's C1 and vctrl, by 24.3%; started from the run's C1, pump output, vctrl and the varactor wells, by 16.2%. With the calibration at the sequencer's DAC codes the worst of the four comparisons is 16.2, 8.9 and 18.8% at tt, ss_hot and ff_cold (`signoff sim signoff/olovar.toml loop --corner tt,ss_hot,ff_cold`).
