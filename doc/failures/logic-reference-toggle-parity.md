# logic: false ref_lost during calibration

The loss-of-reference detector first watched a single toggle made on every falling reference edge and raised ref_lost after two divider cycles without a change. In the first cold start at tt it fired every 1 to 3 us during the band search, and the sequencer restarted calibration each time. Out of lock the divider runs a few percent off the reference and the modulator's moduli of 28 to 32 move each divider edge by up to 0.7 ns, so one long divider cycle can hold two reference edges (the toggle looks unchanged) and the next short one none. The divider domain now samples a two-bit Gray count of reference edges, which shows two edges as a change, so only a cycle with no reference edge at all is quiet. Two quiet cycles in a row are needed out of lock and one in lock. A counter of three divider edges after reset also keeps the synchronisers' reset values from being taken for a stopped reference. The case that showed it was the logic bench's cold start at 30.25 with the tt band table.
