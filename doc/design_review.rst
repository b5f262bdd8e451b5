==============================
Olovar design review findings
==============================

1. Findings
===========

The plan was reviewed before any circuit existed by working concrete cases
through it at the worst corner. The findings, their fixes and the test or run
that covers each are given in the following table. A finding whose test
belongs to a part that is not built yet is marked open and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-01
     - blocker
     - Relock from vctrl 0.5 V off its lock point takes 9.5 to 10 us because
       the filter zero leaves a 2 us tail, and a 1 ns restart error alone
       costs 4.4 us.
     - vctrl is recorded on C1 as a 6-bit code at standby entry and restored
       through the pump's preset switches. The divider is released on a
       reference edge and the PFD enabled at the next falling edge.
     - The model's relock row from the restored code with restore errors
       and restart phases of both signs (model note), the pump bench's
       record and restore run (restore_error row), and the logic bench case
       standby_entry_exit.
   * - DR-02
     - blocker
     - A four-step binary band search returns the band that brackets the
       target, which at N = 30.23 needs vctrl 0.36 V, and cal_fail never
       rises.
     - Both bracketing bands are counted for 2048 cycles and the smaller
       error is kept. cal_fail is raised for a final error above half a step
       plus one count.
     - Logic bench cold starts at five ratios from 29.2 to 30.6 on each
       corner's band table (lock points 0.72 to 0.99 V) and cases
       cal_fail_gap and cal_fail_range.
   * - DR-03
     - blocker
     - A reference toggle made on the rising edge is sampled inside its own
       transition in lock, so ref_lost fires falsely.
     - Every crossing is made on the falling edge of the reference.
     - Logic bench cases long_lock_bleed_up and long_lock_bleed_down
       (100,000 locked cycles each, no false ref_lost) and
       reference_stopped_high and reference_stopped_low. The runs carry no
       flip-flop delays, so the crossings' timing is left to the flow.
   * - DR-04
     - blocker
     - A self-biased mirror makes Icp * R1 move by x1.55 at ss_hot and x0.68
       at ff_cold, which breaks the bandwidth and peaking rows.
     - The bias forces a fraction of vdd across a unit of R1's own poly
       resistor, so Icp * R1 follows vdd alone.
     - The bias bench prints Icp * R1 at every corner (0.858, 0.863 and 0.856
       of vdd at tt, ss_hot and ff_cold). The bandwidth and peaking rows wait
       for the model and stand open.
   * - DR-05
     - major
     - Varactor groups keyed to the band code move the gain at lock from 51
       to 70 MHz/V when the tank shifts 5.5%.
     - The group is chosen at calibration from the measured gain.
     - The vco bench prints the gain of every group in bands 3, 6 and 9 (the
       bands that hold 3.05 GHz at the three corners), and the loop bench
       measures every group's gain in its own band and picks the group from
       it. The vco bench now prints the gain of every group in every band
       that can lock, and the model bench applies the calibration to them.
   * - DR-06
     - major
     - A design overlap of 1.5 steps falls to 20.6% at ss_hot, and the pump
       holds no current at vctrl 1.4 V at 1.71 V.
     - The core varactor alone tunes every band over at least two steps, and
       1.3 V is the top of the control range.
     - vco bench overlap_min_pct (86.8% or more at every corner). The pump
       bench prints the up current at vctrl 1.3 V at each corner's supply
       (80.1 uA at ss_hot, 1.71 V).
   * - DR-07
     - major
     - The varactors load vctrl with about 2 pF, which moves the third pole
       and gives 3.9 to 4.6 dB of peaking.
     - The varactor load is part of C3, and a dummy holds it equal in every
       group.
     - The model's peaking row, with the load on vctrl fitted from an AC run
       of the oscillator at each lock point. The settling run carries the
       load that the loop bench measures in its own run.
   * - DR-08
     - major
     - The tank common mode is the nfet pair's gate-source voltage, so
       varactor gates biased from it shift by 0.13 V between corners, and a
       DC-coupled CML stage has no headroom at ss_hot.
     - Varactor units and the CML input are MIM-coupled to the tank and
       biased from one resistor string.
     - The vco bench prints the tank common mode (0.565 to 0.654 V) and the
       gain per group. The loop bench's transistor run drives cml2cmos from
       the oscillator at every corner.
   * - DR-09
     - major
     - At the 31/32 crossing the modulus can change while a cell samples p,
       giving cycles of 16 or 47.
     - The modulus and extension are registered on the cycle's last event,
       and the fifth cell restarts at a known phase.
     - divider bench count_errors (0 at every corner) with the modulator
       co-simulated at N = 30.6 and 30.5 + 2^-12, and the planted wrong-cell
       extension fault. The flow's max-delay constraint is open (flow
       pending).
   * - DR-10
     - major
     - A hop outside the window rails vctrl with the gate open, and a 24-bit
       fraction can load torn for one cycle.
     - A hop keeps the integer part and moves at most 0.07, otherwise
       calibration reruns with the gate closed. The fraction crosses by a
       toggle handshake.
     - Logic bench cases hop_inside, hop_outside and
       fraction_7fffff_800000.
   * - DR-11
     - major
     - CI needs about 248 CPU minutes, and a settling run with a 3 GHz
       behavioural oscillator takes about 25 minutes a corner.
     - The settling run uses a phase-domain oscillator and divider that emit
       the divided clock. The loop bench is budgeted 12 minutes.
     - Every bench prints its wall time. The 120 ns transistor run costs
       26.7 ms a step at tt, so a settling run on transistors would take about
       10.5 hours a corner (loop bench note, section 4), and the loop bench
       makes the two runs. It takes 7 to 11 minutes a corner in the whole
       sign-off run, and up to 22 when other runs share the machine.
   * - DR-12
     - minor
     - The first-cut filter gives 0.91 MHz and up to 1.62 dB, and the lock
       detector's 10 us would delay the gate at exit.
     - The filter is recentred by the model. The gate opens after a
       programmable wait.
     - The model bench's bandwidth and peaking rows, with the pump current
       raised to 125 uA to centre the loop. The gate bench is not built yet
       (standby_pulse pending).

2. Second round
===============

The plan was read again after the first loop had locked, as a designer
reads a finished loop (netlists, benches, lock judge, tests), and three more
cases were worked through the logic by reading it: repeated hops that walk
vctrl out of its range, a lock detector that accepts a slipping loop, and a
recovery from reference loss that closes the loop on an unfinished
calibration. They are DR-13, DR-14 and DR-15 below. The findings, their fixes
and the test or run that covers each are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-13
     - major
     - Each hop of 0.07 keeps the integer part, so calibration never reruns.
       From 29.20 the sixth hop needs 0.53 V more vctrl, the pump rails and
       the output runs at the wrong frequency with the gate open. A
       calibration that left vctrl off centre needs only three or four hops.
     - The hop window is measured from the ratio of the last successful
       calibration, and the vctrl predicted from the record and the measured
       gain must stay within 0.5 to 1.3 V. Any other write reruns
       calibration with the gate closed.
     - Logic bench cases hop_chain (29.20 upward by 0.07, every second hop
       recalibrates, so the sixth does) and hop_low_vctrl (a calibration
       that left vctrl at 0.565 V with 72 MHz/V: +0.07 is a hop, the return
       recalibrates). Both pass.
   * - DR-14
     - major
     - With vctrl railed and the oscillator 0.3% slow, a 256-cycle window
       counts 255 or 256, so counts that agree within one assert lock on a
       loop that slips cycles.
     - Every window must count exactly 256, and a divider toggle sampled on
       every falling reference edge must alternate through four windows. Any
       miss clears lock.
     - Logic bench cases steady_error_0.3pct and steady_error_0.05pct never
       show lock and raise cal_fail. Four windows did show lock on the
       0.05% error (the failure note on the lock window length), so lock
       now needs eight windows by default, a register from 4 to 15.
   * - DR-15
     - major
     - The reference pauses during the band search. Recovery closes the loop
       on codes that were never valid and opens the gate after a fixed wait,
       or the search resumes with counts that include the pause.
     - A codes-valid flag is set only when calibration succeeds. Recovery and
       standby exit use the held codes only while it is set, and a loss
       during calibration restarts it.
     - Logic bench cases loss_in_search and loss_in_gain restart
       calibration, and loss_in_lock_30.6 recovers on the held codes. All
       pass.
   * - DR-16
     - blocker
     - The loop bench reported lock for a dead loop, because the settling run
       started at its own lock voltage, the mean phase was not bounded and
       any C1 movement counted as a correction. A divider that stops after
       two cycles also passed.
     - The settling run starts 0.5% off in frequency, the settled mean phase
       must lie within 0.5 ns of the lock offset measured in the same run,
       and the transistor run needs paired edges, nine counted cycles and a
       net pump charge within a factor of two of Icp times each cycle's
       error.
     - pytest known-answer cases of the judge (dead pump, stalled divider,
       extra edge, spread and mean phase on both sides of their bounds,
       charge of the wrong sign, half and twice the expected). The loop
       bench at tt locks under the repaired judge (loop bench note);
       ss_hot and ff_cold are listed in section 3.
   * - DR-17
     - major
     - The charge reaches C1 through R1 about three cycles late, so a C1
       test fails a correct loop in its first cycle and passes almost any
       loop over ten.
     - The charge is judged at the pump output, cycle by cycle, less the
       bleed.
     - The same cases, and the loop bench's transistor run, which reads the
       pump's output charge from the filter's input devices.
   * - DR-18
     - major
     - At ss, -40 C and 1.71 V the oscillator's amplitude still rises after
       the kept window, the tail sits in triode at balance and the start-up
       gain in band 15 is near 1.9.
     - Low-threshold pairs where needed, the enable on the tail's gate, the
       tail in saturation at zero swing and peak swing, and a start-up gain
       of 3 in band 15 at ss_hot and the slow-cold crossing.
     - vco bench: start-up gain in band 15 at 0.4 V of 3.45 at ss_hot and
       5.58 at the slow-cold crossing, tail margin 0.12 V or more at zero
       swing (oscillator note).
   * - DR-19
     - major
     - The phase-domain oscillator of the settling run differed from the
       transistor free run by 325 to 647 ppm at the same vctrl, and nothing
       compared them.
     - The two must agree within 0.1%, or the loop bench fails.
     - loop bench: tran_free_model_ppm, the bench fails beyond 1000 ppm.
       Once both decks started the tank alike (section 3), it read +534,
       +182 and -404 ppm at tt, ss_hot and ff_cold.
   * - DR-20
     - major
     - A truncating record misses by up to one DAC step (14.3 mV), and a
       small latch adds 7.5 to 18 mV of offset that does not cancel between
       record and restore.
     - The record rounds to the nearest code, and the restore error with the
       comparator's offset stays within 15 mV over mismatch samples.
     - The record rounds through the DAC's half-code shift, and a
       native-pair preamplifier ahead of the latch brings the offset to
       about 0.9 mV one sigma. The pump bench's restore_error row gives 6.0,
       5.5 and 8.2 mV at tt, ss_hot and ff_cold and at most 9.0 mV over five
       mismatch samples (restore note). At the slow-cold crossing the DAC
       rises too slowly for the logic's 240 ns a trial code and the error
       reaches 47.8 mV, which is listed. A hold of 480 ns mended that
       crossing but stuck the DAC in one mismatch sample, and was undone.
   * - DR-21
     - major
     - Divider cell 2 had 3% speed margin at ss_hot, and the first cell's mod
       output drove nothing in the benches.
     - 20% margin above the highest band at ss_hot and the slow-cold
       crossing, with mod0 carrying the modulus register, the modulator's
       clock and the loss-of-reference clock buffer.
     - Open. The full divider bench (a recorded sweep, divider note) found
       the chain failing at 3.4 GHz at ss_hot, 7% above the top band, and
       no clock from cml2cmos at the slow-cold crossing. Listed in
       signoff/pending.
   * - DR-22
     - major
     - The varactor wells sit behind isolation resistors that add a pole the
       plan did not carry, which raises peaking towards 2 dB at high loop
       gain.
     - The isolation network is part of the model's filter, and each
       floating well carries the kit's nwell diode in the schematic.
     - The model fits the varactor load behind its isolation resistors as
       three series branches from an AC run (model note), and every
       floating well carries the kit's nwell junction diode.
   * - DR-23
     - major
     - A hop written during calibration, or after cal_fail, is admitted
       against the old calibration's ratio with another band in force.
     - A hop is taken only while the codes are valid and no calibration
       runs. Any other write is a new ratio.
     - Logic bench cases hop_during_calibration and hop_after_cal_fail
       pass.
   * - DR-24
     - major
     - After a reference loss the loop restored a record taken at the last
       standby, stepping the running output by up to 19 MHz.
     - Recovery closes the loop without a restore, because C1 holds vctrl,
       and vctrl is recorded once lock is asserted and after each hop.
     - Logic bench case loss_in_lock_30.6 recovers without a restore, and
       the record is taken after every lock. The model's relock of this
       case is not run yet.
   * - DR-25
     - minor
     - A reset window of 150 to 300 ps cannot hold, because the kit
       flip-flops' reset-to-output time alone is 200 to 400 ps across the
       corners.
     - The overlap is at least 150 ps at every corner, and the longest one
       is counted in the spur and noise budgets.
     - The pump bench prints the overlap at every corner: 289, 396 and 196
       ps at tt, ss_hot and ff_cold, with no delay stage needed.

3. Cases found by the runs
==========================

The runs of this revision found further cases in the plan, each worked
through to its cause. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Failing case
     - Fix or reason for none
     - Test, run or open item
   * - Four lock windows of 256 cycles can all be clean between two slips
       of a loop held 0.05% off, and the sequencer took that lock as a
       successful calibration.
     - Lock needs eight windows by default (a register from 4 to 15).
     - Logic bench case steady_error_0.05pct; failure note on the lock
       window length.
   * - The first DAC reached only 1.235 V at code 63 at 1.71 V, under the
       1.3 V top of the lock range.
     - New taps at vdd (24.5 + code) / 114.5, with the logic's codes moved
       with them.
     - Pump bench; 1.28 to 1.29 V is still the top at 1.71 V (open item
       in the restore note).
   * - The gain at lock spans 51 to 110 MHz/V over the corners, so no pump
       current meets both bandwidth_low and frac_spur.
     - The model's calibration presets vctrl at the sequencer's DAC codes,
       whose voltages follow vdd as the curves' linear parts do, and
       recounts the bracketing bands in the chosen group.
     - Model bench at every corner: least bandwidth 0.779, 0.722 and
       0.718 MHz, frac_spur -41.1, -39.9 and -38.8 dBc; four earlier
       attempts in the failure note on the low bandwidth.
   * - The oscillator-only fit and the whole transistor deck differed by
       up to 0.12% at the same vctrl (-1126 ppm at ff_cold, +1190 ppm at
       ss_hot), so the loop bench stopped at both corners.
     - Both decks started the tank from unequal initial voltages, which left
       the varactor gates' coupling capacitors charged off their bias for
       microseconds. Both now start from the operating point with a
       differential kick, the oscillator points let the filter float as the
       free run does, and the trapezoidal rule's slowing is taken out of
       every window.
     - Loop bench; failure note on the oscillator offset. lock_corners is
       met at tt, ss_hot and ff_cold.
   * - cml2cmos gives no clock at ss, -40 C and 1.71 V, and the divider
       chain counts wrong from 3.4 GHz at ss_hot.
     - None yet.
     - Full divider bench and crossings note; listed in signoff/pending.
