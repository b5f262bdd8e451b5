# Bandwidth under 0.7 MHz at ss_hot and ff_cold

The model bench reads a least bandwidth of 0.64 MHz at ss_hot and 0.61 MHz at ff_cold, against 0.79 MHz at tt (schematic, pump at 81, 99 and 120 uA). Peaking stays at 1.8 dB or less. The loop gain Icp * R1 follows vdd as designed (1.50, 1.56 and 1.64 V at ss_hot, tt and ff_cold), so the spread comes from the oscillator's gain at the lock voltage. Calibration takes each group's gain between 0.7 and 1.1 V, but the lock voltage of a ratio falls anywhere from about 0.69 to 1.03 V, because the kept band may be off by half a step. The tuning curves bend strongly at the corners: at ss_hot the slope of band 7, group 1 falls from 105 MHz/V between 0.5 and 0.7 V to 61 MHz/V between 0.9 and 1.1 V, and at ff_cold the curve flattens at the low end instead. The gain at lock therefore spans 59 to 110 MHz/V at ss_hot and 51 to 93 MHz/V at ff_cold, not 80 MHz/V within 10%.

The first cut was also centred low. With the measured varactor load (4.4 pF below 100 kHz, behind the well resistors), Icp of 99 uA and R1 of 15.9 kOhm give 0.83 MHz at 80 MHz/V and N = 30.5, not 1.0 MHz.

Scaling the pump current in the model with every other measured parameter of the same runs gives the following least and greatest bandwidths (MHz) and peaking (dB).

| Pump current | tt | ss_hot | ff_cold |
|---|---|---|---|
| as drawn (x5 mirror) | 0.79 to 0.98, 1.26 | 0.64 to 1.08, 1.23 | 0.61 to 1.01, 1.76 |
| x1.2 (x6 mirror) | 0.92 to 1.15, 1.25 | 0.75 to 1.26, 1.40 | 0.73 to 1.17, 1.57 |
| x1.25 (x6.25 mirror) | 0.96 to 1.19, 1.27 | 0.78 to 1.30, 1.45 | 0.75 to 1.22, 1.53 |
| x1.3 | | 0.80 to 1.34, 1.49 | 0.78 to 1.26, 1.50 |

A pump current of 125 uA at tt (up and down mirrors x6.25 of the 20 uA reference, the bleed scaled with them to 12.5 uA) with the filter unchanged centres every corner inside 0.7 to 1.4 MHz with about 7% margin at each end. Three units of R1 instead of two reach the same bandwidth but raise peaking to 1.7 dB at the largest gain. The pump's headroom at vctrl 1.3 V and 1.71 V must be checked again with the larger current. A flatter gain over the lock window (or a gain measured around the expected lock voltage) would shrink the spread itself, which the pump current cannot. No cell was changed here.

The runs were the model bench at each corner (`signoff sim signoff/olovar.toml model --corner CORNER --samples 0`), and the scaling was the same model replayed on those runs' outputs.

Both remedies were then tried on the cells and run through the whole model bench at ss_hot and ff_cold (`signoff sim signoff/olovar.toml model --corner CORNER --samples 0`). With the pump at 125 uA the bandwidth was 0.776 to 1.299 MHz at ss_hot and 0.738 to 1.214 MHz at ff_cold, but the worst fractional spur rose to -37.8 and -36.8 dBc against -38 (from -39.4 and -39.1). With three units of R1 the bandwidth was 0.862 to 1.365 and 0.828 to 1.320 MHz, but peaking reached 2.31 dB and relock 5.02 us at ss_hot, and the spur -36.8 and -36.3 dBc. The spur follows the in-band gain, so it cannot be traded away while the gain at lock spans a factor of two. Both changes were taken back, bandwidth_low stands open at ss_hot and ff_cold with these attempts, and the fix moves to the calibration: a group chosen from the gain around the lock voltage would narrow the spread that both rows pay for.

A fourth attempt moved the last band choice to the middle of the gain chord. After the group is chosen, each of the two bracketing bands was counted at 0.7 and 1.1 V and the band whose two counts summed nearest twice the window was kept, so that the lock voltage falls near 0.9 V, the middle of the span over which the gain is measured, whichever way the curve bends. In the model bench (`signoff sim signoff/olovar.toml model --corner ff_cold,ss_hot --samples 0`, calibration emulated in the model package only) the least bandwidth at ff_cold rose from 0.61 to 0.82 MHz (gain at lock 71 to 94 MHz/V, frac_spur -38.7 dBc), but at ss_hot it fell from 0.64 to 0.58 MHz (gain at lock 54 to 110 MHz/V). At ss_hot the curve is steep below 0.7 V and nearly flat above 1.1 V (105 and 23 MHz/V in band 3, group 1), so a lock voltage anywhere in the 0.4 V that one band step spans meets a slope far from the chord's. The tuning curve's linear part sits near 0.65 V at ss_hot and near 1.0 V at ff_cold, so no band choice on the calibration's counts can hold the gain at lock within the 0.8 to 1.25 that the bandwidth rows allow. The change was taken back. The remedy is in the varactor bias: the offsets that place the C-V transitions on the vctrl axis must follow the devices across corners rather than the supply.

## Fix

The model's calibration had measured each group's gain at fixed 0.7 and 1.1 V and preset the search at 0.85 V, while the sequencer uses DAC codes 20 and 46 and 29, whose voltages follow vdd. At ss_hot (1.71 V) those codes give 0.66 and 1.05 V, and at ff_cold (1.89 V) 0.74 and 1.16 V, so the gain chord moves with the supply in the same direction as the tuning curve's linear part, which the varactor offsets place from the supply. Calibrating at the sequencer's own codes, with the bracketing bands recounted in the chosen group as the logic does, brought the least bandwidth to 0.779, 0.722 and 0.718 MHz at tt, ss_hot and ff_cold, with peaking at most 1.56 dB, frac_spur at most -38.8 dBc and relock at most 4.73 us (model bench, `signoff sim signoff/olovar.toml model --corner tt,ss_hot,ff_cold --samples 0`). The margin at ff_cold is 2.5%, and the gain at lock over the bands that can lock still spans 71 to 91, 69 to 107 and 62 to 93 MHz/V at tt, ss_hot and ff_cold, so the remedy in the varactor bias stays the way to widen that margin.

## With the reworked divider (open)

The clean-clone run of commit 0c21184, which carried the reworked divider of commit 680a64d (reverted in 83af856), gave 0.658 MHz at ff_cold, against 0.718 MHz before, with tt and ss_hot unchanged (0.778 and 0.723 MHz). The model's oscillator runs load the tank with the reworked cml2cmos, and the least gain at lock at ff_cold fell to 56.4 MHz/V. No attempt has yet been made against the new buffer's load, and the rework was reverted meanwhile.
