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
     - Logic bench cold starts from 29.2 to 30.6 in steps of 0.1 on each
       corner's measured group curves (lock points 0.70 to 0.99 V) and cases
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
     - The bias bench, a recorded bench that no row judges, prints Icp * R1
       as icp_r1_v: 0.872, 0.877 and 0.870 of vdd at tt, ss_hot and ff_cold
       (``signoff sim signoff/olovar.toml bias --corner C`` on commit
       67de038, schematic), and within -2.0% and +1.7% of tt at the
       crossings (corner crossings note). The model bench's bandwidth and
       peaking rows carry it (DR-12).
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
     - The vco bench prints the tank common mode (vcm_min_v, vcm_max_v) and
       the gain of every group from 0.5 to 0.9 V and from 0.9 to 1.3 V in
       bands 3, 6 and 9. In ``signoff sim signoff/olovar.toml vco --corner
       C`` on commit 67de038 (schematic) the common mode spans 0.472 to
       0.487 V at ss_hot and 0.511 to 0.541 V at ff_cold. The gains of
       groups 0 to 3 span 77.9 to 135.0 MHz/V from 0.5 to 0.9 V and 33.6 to
       63.5 MHz/V from 0.9 to 1.3 V at ss_hot, and 39.1 to 63.1 MHz/V and
       65.9 to 112.6 MHz/V at ff_cold, so the curves bend in opposite
       directions at the two corners (DR-44, DR-48). The loop bench's
       transistor run drives cml2cmos from the oscillator at every corner.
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
     - The model bench's bandwidth and peaking rows. In the clean-clone run
       of ``make check`` on commit d57e167 (model) the bandwidth spans 0.718
       to 1.034 MHz and the peaking reaches 1.56 dB over tt, ss_hot and
       ff_cold, with the first cut's pump current of about 100 uA. These
       rows take a constant oscillator gain and the pump's static currents,
       and DR-26 and DR-28 find them missed once both are measured as the
       loop sees them. The gate bench is not built yet (standby_pulse
       pending).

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
       Once both decks started the tank alike (section 3), it read -424,
       +208 and -583 ppm at tt, ss_hot and ff_cold in the clean-clone run of
       ``make check`` on commit d57e167, and -424 ppm at tt again in
       ``signoff sim signoff/olovar.toml loop --corner tt`` on commit
       67de038 (schematic). DR-50 asks for the comparison on the step
       response as well.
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
       crossing and was undone for a mismatch sample whose DAC seemed stuck,
       a reading that came from a stop set in the past (DR-38).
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
   * - A group moves the preset's frequency by up to a band step, so the
       recount's pair missed the target in 3 of 45 cold starts.
     - The recount walks until two counts straddle the target.
     - Row logic_cold_starts.
   * - Codes held after calibration lose the ratio after about 30 C, since
       the tank drifts 127 MHz over the range against a band's 55 to 61 MHz.
     - None kept. A 288 um pfet pair gave -46.4 ppm per degree but cost
       bandwidth_low at ff_cold; four attempts recorded.
     - Row held_codes_drift, open.
   * - Band 0 reaches only 3.038 GHz at ff, 125 C, 1.89 V, while the slow-cold
       top must stay under the divider's limit.
     - None: the top spreads 10.0% against a 9.4% window; three banks and
       a smaller pfet pair tried.
     - Row range_high_ff_hot, open.

4. Third round
==============

The loop with its logic and model was read again as a designer reads it, by
five reviewers who had no part in it, each on one area: the oscillator and
its tuning path, the loop evidence and the model, the logic, the other analog
blocks, and the project's own tests. They ran short ngspice runs of single
blocks in scratch copies, replayed the model on the figures of a clean-clone
run of ``make check``, ran cocotb cases of their own around the logic and
applied deliberate mutations to the measurement code. The findings are those
of "Design review of the Olovar plan", section "Third round: the model, logic
and corners of the first loop". Three binding rows that the model
shows as met are missed once its inputs are measured as the loop sees them:
bandwidth_low at ff_cold, peaking and relock.

A row marked open has no fix in the tree yet. The tuning path, the pump,
relock from the exit request, the model's agreement and the gain at lock
come next, and the rows marked later work (the lock window and the logic's
repairs) follow them. A row marked in progress is being mended in this
revision, and the test or run named beside it is the one that will cover it.
The findings, their fixes and their cover are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-26
     - blocker
     - The model takes the oscillator's gain as a constant, but the wells sit
       behind 32 kOhm and the gates behind 63 kOhm on bias taps of 48 to
       80 kOhm. A 30 mV vctrl step reaches 35% of its frequency change in
       10 ns and 74% in 30 ns, with a doublet near 80 kHz. With the measured
       transfer the peaking is 2.1 to 2.4 dB at tt and 2.1 dB at ff_cold,
       and the least bandwidth at ff_cold falls to 0.68 MHz.
     - Low-impedance bias taps and smaller gate and well resistors, held to
       the bound of DR-46. The model's loop gain and its stepped loop use the
       measured tuning transfer K(s).
     - Open. The vco bench has no step response yet, and the model's
       bandwidth and peaking rows still use a constant gain.
   * - DR-27
     - major
     - Every oscillator point is read 3 to 37 ns after a start, while the
       tank's common-mode drop at start-up (about 140 mV) pulls the
       high-impedance taps with a time constant near 1.35 us. The frequency
       rises by 3560 ppm over 800 ns at tt, so the curves, lock voltages and
       gains describe a transient state, and relock misses the restart drift.
     - The frequency settles within 100 ppm of its final value within 500 ns
       of the oscillator's enable at every corner.
     - Open. The slow settling of the gates is listed in signoff/pending
       (varactor_bias_settling).
   * - DR-28
     - major
     - The pump delivers 0.86 to 0.90 of its static current times the error,
       because the dump buffer's pfet half is off near 0.94 V and the dump
       node lags the output by up to 0.42 V. A running oscillator lowers the
       up current by a further 5 to 7% through the shared bias, while the
       model's currents come from a deck with the oscillator at rest. With
       both, the least bandwidth at ff_cold is about 0.65 to 0.69 MHz.
     - A dump buffer that sources and sinks the full pump current over 0.4
       to 1.3 V. The model takes the charge per pulse against the error from
       a transient with the real filter and the oscillator running.
     - Open. The loop bench's transistor run prints each judged cycle's
       charge over the static current times the error, 0.78 to 0.87 at tt
       in ``signoff sim signoff/olovar.toml loop --corner tt`` on commit
       67de038 (schematic).
   * - DR-29
     - major
     - Relock is timed from the loop's close, but standby exit first holds
       the preset for 384 reference cycles (3.84 us), so from the exit
       request relock takes 7.3 to 8.6 us.
     - Relock counts from the exit request and carries the oscillator's
       restart drift, the restore and the preset wait from transistor runs.
       The preset wait is set from the measured settling.
     - Open. The model's relock row still counts from the close.
   * - DR-30
     - major
     - The ten-cycle part of model_agreement compares the C1 step, which
       moves from 5% to 53% with the voltages that the model's well branches
       start from, read as an instantaneous sample of tank-coupled nodes. A
       model pump scaled by 0.82 takes tt from 29.3% to 4.8%.
     - The ten cycles start with a phase step of at least 1 ns and compare
       divider edge times and C1, the model's filter starts from
       cycle-averaged voltages, and a model whose pump gain is 25% off must
       miss the bound.
     - Open. model_agreement is listed in signoff/pending.
   * - DR-31
     - major
     - With the oscillator held 0.03% slow after the close, lock rises after
       41 us, opens the gate and sets codes-valid, then drops at each slip
       and returns. At +0.03% every slip raises a false ref_lost. The toggle
       sees only an edge that crosses a falling reference edge, so slips
       rarer than about one in 2300 cycles pass.
     - A lock window beside the PFD flags a cycle that lock must not
       contain (as amended by DR-47), and lock needs every cycle of its
       windows without the flag.
     - Open, later work.
   * - DR-32
     - major
     - In lock at 30.25 standby is requested, the reference stops once the
       gate has closed, and the request drops during the loss. The logic
       relocks with valid codes but the gate stays closed, because only a
       cold or exit close opens it.
     - A close that relocks with valid codes and no standby request opens
       the gate.
     - Open, later work.
   * - DR-33
     - major
     - A standby request during the exit's restore clears codes-valid,
       because every close clears it, so the next exit reruns the band
       search (about 190 us).
     - Only a cold close clears codes-valid.
     - Open, later work.
   * - DR-34
     - major
     - With no divider edges (a dead oscillator or buffer), the power-up
       state waits for the ratio handshake for ever, so calibrating stays 1
       and cal_fail never rises.
     - Every state that waits on the divider has a timeout that raises
       cal_fail.
     - Open, later work.
   * - DR-35
     - major
     - The reset test toggles the divider clocks through reset and has no
       reset edge, so a modulator flop without reset still gives no unknown
       output, and its output count is typed in.
     - A real reset edge with the divider clocks held, the output list taken
       from the module, and a mutant without reset that must fail.
     - Open, later work.
   * - DR-36
     - major
     - At the slow-cold crossing the buffer's first self-biased
       standard-threshold inverter has a gain of 0.77, so the cross-coupled
       stage latches and there is no clock.
     - Low-threshold inverters after the CML stage, with the same input
       admittance.
     - Low-threshold inverters behind low-threshold source followers, with
       the input admittance within 0.75% and 1.1% and the first inverter's
       gain 2.56 at the slow-cold crossing. Row
       divider_speed_margin_slow_cold of the project's configuration: the
       chain counts right at 1.2 times the top band there (4.017 GHz) in the
       clean-clone run of ad7ecfa (divider note, section 4).
   * - DR-37
     - major
     - At ss_hot the first cell's m arrives 171 ps late through a loaded
       inverter and its precharge reaches only 1.13 V of 1.71 V, so the
       chain counts 33 for 31 at 3.4 GHz, 7% above the top band.
     - The modulus flop takes m from its own stage. The buffer's output
       stage then sets the limit, above 3.6 GHz.
     - TSPC first and second cells, the first cell's modulus flop taking m
       from its own stage. Rows divider_speed_margin and
       divider_speed_margin_slow_cold: 20% at ss_hot (3.788 GHz) and at the
       slow-cold crossing (4.017 GHz) in the clean-clone run of ad7ecfa,
       and divider_moduli at 50 steps a cycle with the real loads on
       ``mod0``, 0 count errors at every corner (divider note, section 5).
   * - DR-38
     - major
     - The record run's stop at 10.72 us fell in the past and ngspice
       ignored it, so every later decision read the run's last point. The
       654.7 mV "stuck DAC" sample was this, and the 480 ns code timing was
       withdrawn for it.
     - The bench fails when a read instant differs from its plan.
     - The pump bench's record run echoes the instant of every stop and
       fails where one lies more than 100 ps from its plan or ngspice
       reports a stop set in the past; unit tests in tests/test_pump.py
       (check_reads). The 654.7 mV sample was reproduced on the old tree
       with the new check, which stops it (restore note).
   * - DR-39
     - major
     - At the slow-cold crossing the DAC's six series minimum transmission
       gates and its starved buffer leave vset at 0.760 V of 0.836 V after
       240 ns.
     - One-level decode or low-threshold switches, and a single
       low-threshold input pair.
     - Low-threshold tree gates and a low-threshold nfet input half, so a
       rising trial code settles within 2 mV in 240 ns at the slow-cold
       crossing. Row restore_error_slow_cold of the project's configuration,
       1.9 mV (pump bench at commit 77756dc). A single low-threshold pair
       cannot cover the range at 1.71 V and -40 C, so a standard pfet pair
       keeps the bottom of it (restore note).
   * - DR-40
     - major
     - The jitter and spur known-answer tests cannot fail. pytest's default
       absolute tolerance accepts any jitter from 0 to 1.1 ps, and 19 of 60
       mutations (a 3 dB noise error, first-order shaping, min and max
       swapped in the bandwidth, peaking, spur and relock picks) pass every
       test.
     - Tolerances without an absolute floor, known answers in ps and dB,
       every worst-pick tested in both orders, and the spur search tested
       on a known tone.
     - 103 mutations of the model, the model bench and the measurements,
       each on a copy of the tree (tests/mutations.py): 55 caught before,
       100 after, and the 3 survivors are equivalent (unit tests note).
       tests/test_tolerances.py fails any tolerance call that does not name
       its absolute floor.
   * - DR-41
     - major
     - The CI script stops where python3 is the distribution's own, because
       pip refuses an externally managed interpreter.
     - The CI script makes a virtual environment and puts it first on PATH.
     - The CI script makes ``.venv`` with ``python3 -m venv`` (installing
       python3-venv where it is missing), installs the pinned
       requirements.txt into it and puts it first on PATH. The whole CI
       script ran green on a clean clone of b4c9733 with an empty HOME and
       the distribution's python3 3.13.5 first on PATH, and on a clean
       clone of 4ef1705 with the default python3 3.11.7.
   * - DR-42
     - major
     - ``make check`` took 265 CPU-minutes and 54 minutes on 8 cores, so a
       2-core machine would overrun CI's 120 minutes, and 80% of the vco
       bench's points and the fault reruns judge no row.
     - A CPU budget for every bench, within 150 CPU-minutes for the parts
       built so far and 200 for the whole specification. Points that no row
       judges move to recorded make targets.
     - Open. ``make check`` prints its CPU time, every bench prints its
       own, records left ``make check``, the vco bench runs only the band
       ends, a model-bench sample measures only what mismatch moves, and
       each planted fault is judged on a one-corner row. With the first
       divider cells a clean clone of b4c9733 took 132.8 CPU-minutes. With
       the divider rework of DR-36 and DR-37 in sign-off a clean clone of
       ad7ecfa took 187.2, because the divider bench at 50 steps a period
       with the loads that this review asks for needs about 42 CPU-minutes
       for its circuit time alone against its line of 25 (divider runtime
       note). The budget stays on the open list (check_cpu_time).
   * - DR-43
     - minor
     - Several records are false for the tree: the figures of DR-04, DR-08,
       DR-12 and DR-19, the noise note's phase noise of -123.5 dBc/Hz where
       the model bench prints -116.7, a lock plot from an older run, and a
       branch cited that does not exist.
     - Every figure is rerun or removed, and every one that stays names its
       run.
     - A reading of the records against their runs. The DR-04, DR-08,
       DR-12 and DR-19 rows above, the noise note's results, the loop bench
       and model notes' figures for those rows and the lock plot name the
       runs that made them, and the README, the failure notes and the open
       list cite commits in place of the branch.
   * - DR-44
     - minor
     - The gain at lock spans 51 to 110 MHz/V. The logic bench lists two
       group choices as misses, one of which lies inside the window, while
       nine of fifteen cold starts lie outside 72 to 88 MHz/V unchecked.
     - The gain is measured around the lock point, the logic bench checks
       the gain at lock against the window, and its listed misses are the
       true ones.
     - Open. The spread is listed in signoff/pending (gain_at_lock).
   * - DR-45
     - minor
     - The oscillator's impulse sensitivity has an rms of 1.33 (peak 1.89),
       5.5 dB above the white-noise estimate with an ideal one, and the gate
       and tap resistors are missing from the noise sources.
     - A second impulse-sensitivity run with kicks of both signs and half
       the size, and the tuning network's resistors in the noise.
     - Open. The noise bench still gives an rms of 1.34 and a peak of 1.91
       at the tt lock point on commit 67de038 (noise note, section 6).
   * - DR-51
     - major
     - The vco bench prints supply pushing of -290, -219 and -312 MHz/V at
       tt, ss_hot and ff_cold at fixed vctrl, read in the same unsettled
       windows as every other point. That is over three times the tuning
       gain, and 1 mV of supply ripple at 2 MHz, above the loop bandwidth,
       gives 7.7 ps peak at the output.
     - Supply pushing below 50 MHz/V from settled points, by a tail current
       and varactor taps that do not follow vdd, or by less
       amplitude-to-frequency conversion.
     - Open. The vco bench prints pushing_mhzv, still -219 and -312 MHz/V
       at ss_hot and ff_cold in the runs given under DR-08.

The review also checked and found sound the plant of the logic bench, which
closes its loops from the logic's outputs alone, the cal_fail cases, the
planted faults, which apply to copies and fail for the right reasons, the
reset overlap of 196 ps or more, the all-MIM filter with about 0.3 nA of
leakage, Icp R1 / vdd within 2% over the crossings, the jitter integration
and the bandwidth at the tt noise point (0.826 MHz, 58.8 degrees), which
recompute by hand, and the glitch-free gate, which showed no runt over 26
enable phases at 3.06 GHz with a 50% clock.

4.1 The changed plan read again
-------------------------------

The plan as changed for the findings above was read again by one reviewer
who had no part in it, working the changed parts in closed form from the
first-cut loop values. Its five findings changed the plan again and are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-46
     - blocker
     - A target of 90% of a vctrl step within 50 ns allows a 22 ns pole,
       which costs 5 degrees at the 0.69 MHz crossover and gives 2.36 dB of
       peaking at 1.25 times the loop gain.
     - K(s) stays within 5% and 3 degrees of its low-frequency value up to
       1.5 MHz (a pole of at most about 5 ns, 1.73 dB at the same edge).
     - Open. Needs the vco bench's step response and the model's peaking at
       the gain's worst edge.
   * - DR-47
     - major
     - A 2 ns lock window on a delay that moves about 30% over the corners
       shrinks to 1.4 ns at ff_cold, below the 1.5 to 1.9 ns pulses of lock,
       so lock never comes. Sized for ff it opens to 2.8 ns at ss_hot, where
       a loop 0.03% off stays clean for 1380 cycles and shows lock again.
     - The window flags a leading divider edge, which the bleed never allows
       in lock, and an up pulse above about 2.5 ns at the fastest corner.
       Lock also needs vctrl inside 0.4 to 1.3 V.
     - Open, later work: a lock window bench at every corner, and logic bench
       steady errors of both signs.
   * - DR-48
     - major
     - Group steps of 16 to 18% leave up to 9% after the nearest group is
       picked, and a gain measured over about 86 mV with 4096-cycle counts
       resolves only 11% a count. A gain 20% high with Icp R1 at +5% and N
       at its end gives 1.29 times the loop gain.
     - Group steps of at most 8%, and at least 50 counts between the two
       readings, measured where the bracketing band will lock.
     - Open. Needs the vco bench's gain at lock and the logic bench's gain
       check.
   * - DR-49
     - major
     - From the exit request, a 15 mV restore error and a 0.3 ns restart
       phase of the worst relative sign need 3.9 to 4.3 us of loop settling
       after the close, and the oscillator's settling and the restore need
       at least 0.5 us more. The modulator's held excursion and an
       asynchronous divider release each add to the restart phase.
     - The restore runs until the recording comparator flips, so its offset
       cancels, with 7 bits where needed. The first modulus after exit is
       corrected for the held excursion, the release is centred, a standby
       request during relock keeps the last locked record, the model sweeps
       the restart phase, and a faster loop during relock is allowed where
       the budget still does not close.
     - Open, later work: the model's relock from the exit request with a
       swept restart phase, and standby on transistors.
   * - DR-50
     - major
     - A 1 ns phase step is only 8% corrected by the tenth transistor cycle,
       so a model with its pump gain 25% off differs by 2 to 3% of the step
       and would pass a 20% bound on the phase response.
     - The settling run's oscillator carries the measured K(s) and is
       compared with the model on the step response. The ten cycles compare
       the pump's charge per cycle and the oscillator's frequency change with
       the model's inputs.
     - Open. Needs the loop bench's comparison and its known-answer case.

This reading also found the noise of gate resistors near 10 kOhm sound:
about 0.07 ps rms with the whole gain on one resistor at 125 C, against the
oscillator's 0.4 ps budget.
