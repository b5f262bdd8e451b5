# Pump bench calibration missed the band at the slow-cold crossing

At ss, -40 C and 1.71 V the pump bench stopped before its lock run: "the lock voltage 0.111 V lies outside the vctrl range" (signoff sim of build/crossings/olovar_crossings.toml pump --corner ss_cold). The bench predicts the two bands that bracket the target from bands 0 and 15, taking 1/f^2 as linear in the band code. There the prediction gave bands 7 and 8, both of which ran above the target at the search voltage, so band 8 was kept, and even at 0.4 V it ran too fast. The logic's own search ends on the slowest band that still runs fast and compares it with the next one, so it would have compared bands 8 and 9.

Fix: the predicted pair is moved a code at a time until its two frequencies lie either side of the target (straddle in the loop corner script, used by the loop and pump benches), and the pump bench's recount in the chosen group compares the searched band with its neighbour on the target's side, as the loop bench and the logic do. At the slow-cold crossing the bench now picks band 9, group 0, locks at 0.852 V and gives a reference spur of -60.6 dBc. At tt, ss_hot and ff_cold the bands, groups, lock voltages and spurs are unchanged (signoff sim signoff/olovar.toml pump --corner tt,ss_hot,ff_cold -j 3 --samples 0), and the loop bench's predicted pairs already straddled the target at all three corners.
