==============
Olovar logic
==============

1. Design
=========

The logic is synthesisable SystemVerilog in rtl/, one module a file, with
``olovar_logic`` at the top. It runs in two clock domains. The reference
domain, clocked by ``ref_in``, holds the APB registers, the sequencer, the
calibration counters, the DAC code and its successive approximation, and the
lock detector. The divider domain, clocked by the first divider cell's
modulus output ``mod0``, holds the MASH 1-1 modulator, the ratio it runs and
the loss-of-reference detector. One flop outside both, clocked by ``div``,
toggles on every divider edge for the lock detector.

In lock each divider edge falls about 1 ns from a rising reference edge, so
every crossing between the domains is made on the falling reference edge.
The reference domain samples the divider's Gray-coded edge count, the divider
toggle and the loss flag there. It also makes there everything that the
divider domain reads: the two-bit Gray count of reference edges, the ratio
handshake toggle and its word, and the lock and loss-acknowledge levels.
Every flop has an asynchronous reset. ``rst_n`` is released synchronously in
each domain, and the divider domain leaves reset on its own clock.

The logic drives the analog loop through the ports of the following table.
Every output comes from a flop or a small decode of flops (``code``, ``grp``,
``prdata``). The divider domain's loss flag also gates ``en_pfd``, ``en_cp``
and ``lock`` directly, because the reference domain has no clock while the
reference is lost.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``en_bias``, ``en_osc``, ``en_cml``
     - out
     - bias, oscillator and CML buffer enables
   * - ``en_pfd``, ``en_cp``
     - out
     - detector and pump enables, set on a falling reference edge
   * - ``preset``, ``code[5:0]``, ``en_dac``, ``dac_half``
     - out
     - vctrl preset from the DAC (vset = vdd (24.5 + code) / 114.5), and the
       half-code shift held during a record
   * - ``cmp_clk``, ``cmp_q``
     - out, in
     - comparator clock and result (1 when C1 is above vset)
   * - ``band[3:0]``, ``grp[2:0]``
     - out
     - MIM band (code 0 is the highest frequency) and svar group as a
       thermometer word ((1 << g) - 1)
   * - ``ext``, ``p[4:0]``
     - out
     - modulus 16 to 63, {ext, p} equal to the modulus, registered on ``mod0``
   * - ``gate_en``
     - out
     - request to the output clock gate
   * - ``div_run``
     - out
     - divider release, low holds the divider, set on a rising reference edge
   * - ``div``, ``mod0``
     - in
     - divider output and first cell's modulus output

2. Registers
============

The register block is an APB slave without wait states on ``paddr[5:0]``.
The registers are given in the following table. A write that is out of range
is ignored and sets ``range_error``, which a write of 1 clears. The write
never disturbs the loop.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Description
   * - 0x00
     - CTRL
     - [0] enable
     - 0
     - 1 starts the cold start, 0 turns the loop off
   * - 0x04
     - RATIO
     - [31] hop, [29:24] integer, [23:0] fraction
     - 30 + 0x801000
     - ratio from 29.2 (0x1D333333) to 30.6 (0x1E99999A), read back as the
       ratio in force; the hop bit asks for a fraction update
   * - 0x08
     - STATUS
     - [0] lock, [1] ref_lost, [2] cal_fail, [3] codes_valid,
       [4] calibrating, [5] standby, [6] range_error, [7] hop_taken
     - 0
     - range_error is cleared by writing 1, the rest is read only
   * - 0x0C
     - CODES
     - [3:0] band, [5:4] group, [13:8] vctrl record
     - 8, 0, 0
     - read only
   * - 0x10
     - CAL
     - [15:0] final count error, [27:16] gain count
     - 0
     - read only, signed error in counts of 2048 cycles
   * - 0x14
     - GATE_WAIT
     - [15:0]
     - 400
     - reference cycles from the loop's release to the gate opening after
       standby exit
   * - 0x18
     - PRESET_WAIT
     - [11:0]
     - 384
     - reference cycles for the preset to settle before a count or a close
   * - 0x1C
     - GAIN
     - [11:0] target, [19:16] group step
     - 1339, 3
     - target gain as counts of 4096 cycles over 26 DAC codes times the
       ratio (1339 is 80 MHz/V over codes 20 to 46, 0.409 V at 1.8 V), and the gain each svar unit adds in sixteenths
       of group 0's
   * - 0x20
     - LOCK
     - [3:0] windows
     - 8
     - clean windows for lock, 4 to 15

Writes to CODES, CAL or an unmapped address, a ratio outside 29.2 to 30.6
and fewer than four lock windows are out of range.

3. Sequences
============

3.1 Cold start and calibration
------------------------------

Setting CTRL.enable turns on the bias, oscillator, buffer and DAC, holds the
pump off and presets vctrl to code 29 (0.84 V at 1.8 V). The divider runs
from the first cycle, and the ratio reaches the modulator by its handshake
before any count. Each count takes the difference of the divider's Gray
count between its first and last falling reference edge. The steps and
their lengths are given in the following table, with the default waits.

.. list-table::
   :header-rows: 1

   * - Step
     - Reference cycles
     - Action
   * - power-up
     - 384
     - preset settles, ratio loaded
   * - band search
     - 4 x (16 + 256)
     - binary search from band 8 by 4, 2 and 1, a count above 256 moving to
       a higher band code; the last count picks the bracketing pair
   * - bracket
     - 2 x (16 + 2048)
     - both bracketing bands counted (1 count is about 1.5 MHz), the smaller
       error kept
   * - gain
     - 2 x (384 + 4096)
     - counts at codes 20 and 46 (0.70 and 1.11 V at 1.8 V) in group 0
   * - group
     - 5
     - group g's gain taken as group 0's times (16 + 3 g) / 16, the one
       nearest the target kept
   * - recount
     - 384 + 2048 + n x (16 + 2048)
     - the kept band counted again in the new group, then its neighbours one
       at a time towards the target until two counts straddle it or band 0
       or 15 is reached (n is 1 unless the group moves the tank by more than
       half a step), the smaller error of the last two kept; cal_fail if it
       is above half their difference plus one count
   * - close
     - 3
     - divider held, then preset and divider released on one rising edge,
       detector and pump enabled on the next falling edge
   * - lock
     - 2048 or more
     - lock detection, cal_fail after 16 windows (4096 cycles) without lock

A cold start therefore closes the loop about 19,100 reference cycles
(191 us) after the enable and shows lock about 2,300 cycles later. On lock
the codes-valid flag is set, the ratio is kept as the calibration's ratio,
the gate opens and vctrl is recorded. After cal_fail the loop stays open
with vctrl preset to 0.84 V and the gate closed until a new ratio or a new
enable.

3.2 Lock
--------

The lock detector counts windows of 256 reference cycles from the loop's
release. A window is clean when it counts exactly 256 divider edges and the
divider toggle, sampled on every falling reference edge, alternates on every
sample. Lock is asserted after eight consecutive clean windows. A toggle that
fails to alternate clears lock at once, and a window with the wrong count
clears it at the window's end. Either starts the count of clean windows
again, so a loop that slips cycles at a steady frequency error never shows
lock. Eight windows are used in place of four because a steady 0.05% error
slips one cycle every 2000 reference cycles, which four windows of 256 can
miss (section 5).

3.3 vctrl record
----------------

The record is a 6-bit successive approximation of C1 with the DAC and the
comparator. Each trial code is held 24 cycles before the comparator is
clocked, so a record takes about 150 cycles. ``dac_half`` is high during the
record, which lowers every tap by half a code, so the result is the nearest
code. A record is taken whenever lock is asserted (after a cold start, a hop,
a recovery or a standby exit) and at standby entry.

3.4 Hop
-------

A ratio write with the hop bit set is a fraction update only when all of
the following hold: the codes are valid, no calibration or record runs, the
integer part equals that of the calibration's ratio, the fraction is within
0.07 (1,174,406 LSB, 0.07 rounded up by one LSB) of the calibration's
fraction, and the predicted vctrl stays within codes 8 to 58 (0.51 to 1.30 V
at 1.8 V). The prediction is the record plus 26 codes times the ratio step
over the measured gain of the chosen group, both in counts of 4096 cycles.
Any other ratio write is a new ratio: the gate closes, the codes-valid flag
is cleared and calibration starts again.

An admitted hop takes two cycles to judge. The new ratio crosses to the
divider domain by a toggle handshake on the falling reference edge and loads
at a divider cycle end, so the modulator never sees a mixed word. Lock stays
asserted unless a window fails, and vctrl is recorded again after eight clean
windows.

3.5 Standby
-----------

A rising ``stby_req`` in lock records vctrl, closes the gate and waits 8
cycles for the gate's own synchroniser, then disables the pump, holds the
divider and with it the modulator, and turns off the oscillator, buffer and
DAC. Band and group are held. Entry takes about 160 reference cycles. On a
falling ``stby_req`` the oscillator and DAC are turned on and vctrl is preset
from the record for PRESET_WAIT cycles, and the loop is then closed as at cold
start. The gate opens GATE_WAIT cycles after the loop's release. A request
during calibration abandons it, and the exit then calibrates again.

3.6 Reference loss
------------------

The divider domain counts divider cycles in which the Gray count of
reference edges does not move. Two such cycles in a row raise ``ref_lost``,
one when lock is asserted. A two-bit count is used because a toggle hides two
reference edges that fall in one long divider cycle, which the modulator's
28 to 32 moduli make common out of lock. ``ref_lost`` disables the detector
and pump at once, and the codes, the gate and the oscillator are left as they
are. When the reference returns, the reference domain acknowledges the loss,
waits for 16 consecutive good cycles, and then, while the codes are valid,
closes the loop as at cold start without a restore, because C1 has held
vctrl. A loss during calibration, or before the first lock, restarts
calibration from its beginning instead.

4. Timing exceptions
====================

The reference domain's flops on the falling edge (synchronisers, the ratio
sender, the detector enable) are read by rising-edge logic, which leaves half
a reference period for those paths. The ratio word held by the sender is
read by the divider domain only after its request toggle has passed two
divider-domain flops, so that path is a multicycle path. Every other
crossing goes through a two-flop synchroniser.

5. Testbench
============

The testbench (tb/logic_bench.py) runs the RTL in Icarus under cocotb and
closes the loop around the plant model in tb/plant.py. The plant's
oscillator is a piecewise-linear table of every band and group against
vctrl at each corner (tests/cases/logic_group_curves.toml), measured on the
schematic by the oscillator bench vco_groups (make group-table) at the
calibration's three DAC voltages and a grid from 0.4 to 1.3 V, so each
group carries its own frequency at the preset as well as its own slope. The
divider edges come from the oscillator's phase and the modulus that the RTL
asks. A tri-state detector drives a pump of 100 uA with a 10% bleed into R1
of 15 kOhm and C1 of 120 pF (the first cut of the loop filter), averaged
over each reference period. Its divider phase settles to 5% in about 5 us
from a frequency error of 0.6%, and vctrl rails at 0.4 and 1.3 V. The
preset moves C1 at most 0.6 V/us with a 0.3 us time constant, the DAC tap
settles with 35 ns, the comparator has no offset, and C1 droops by 42 V/s
(5 nA) with the pump off. The reference can be stopped at either level,
paused and shifted in phase. Seeds are fixed, and each cold start begins at
a random reference cycle.

The cases and their results, from one run of the bench, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
     - Result
   * - cold_CORNER_RATIO (45)
     - cold start at every ratio from 29.2 to 30.6 in steps of 0.1 with the
       tt, ss_hot and ff_cold tables: lock, lock point within 0.5 to 1.3 V,
       the nearer band kept, the group nearest the target, record to the
       nearest code, C1 within 30 mV of the lock point, no false ref_lost
     - every one locks on the nearer band, lock points 0.70 to 0.99 V
       (``cold_uncalibrated = 0``); ss_hot at 29.6 to 29.8 and ff_cold at
       29.3 fail the group check (section 6)
   * - recount_walk
     - a linear table whose group 3 runs 1.44 band steps below group 0 at
       the preset, cold start at 30.10: group 3 chosen, and the recount walks
       from band 8 (kept in group 0) to band 6, which lies 4 MHz from the
       target in group 3
     - pass
   * - cal_fail_gap, cal_fail_range
     - a 45 MHz gap at the target, the tt table's bands moved apart until no
       band or group comes within 22.5 MHz of it (no lock within 16 windows),
       and every band 300 MHz fast (error above half a step): cal_fail, no
       lock, gate closed, loop open
     - pass
   * - steady_error_0.3pct, steady_error_0.05pct
     - oscillator held 0.3% and 0.05% slow after the close: lock never
       shown, cal_fail after 16 windows
     - pass
   * - loss_in_lock_30.6, reference_stopped_high, reference_stopped_low
     - reference stopped 30 or 200 cycles in lock: ref_lost and pump off
       within 4 cycles of the first missing edge, gate open, oscillator
       running, codes held; recovery without a restore or a calibration
     - pass, ref_lost after 2.6 to 3.1 cycles
   * - reference_phase_step
     - reference moved 3 ns in lock: no ref_lost, lock kept or regained
     - pass
   * - loss_in_search, loss_in_gain
     - reference paused during the band search and the gain counts:
       ref_lost within 6 cycles, calibration started again, then lock
     - pass, ref_lost after 3.2 and 4.0 cycles
   * - long_lock_bleed_up, long_lock_bleed_down
     - 100,000 locked cycles at N = 30.5 + 2^-12 with the bleed of each sign:
       lock offset +1.0 and -1.0 ns, modulator excursion 0.56 ns, no
       ref_lost, lock never dropped
     - pass
   * - standby_entry_exit
     - record, gate closed before the oscillator stops, pump, divider and
       buffer off, 20 us held, restore from the record, detector enabled on
       the falling edge after the release, gate after 400 cycles, relock
     - pass, restore 0.5 mV from the lock point
   * - hop_inside, hop_outside
     - hops of 0.05 each way taken without preset, gate closing or lock loss,
       new ratio in the modulator, fresh record; 0.08 and an integer change
       recalibrate with the gate closed
     - pass
   * - hop_chain
     - 29.20 upward by 0.07: every second hop recalibrates, the sixth
       included
     - pass
   * - hop_low_vctrl
     - a table of 72 MHz/V locking at 0.565 V: +0.07 is a hop, a return to
       -0.07 from the calibration (predicted 0.47 V) recalibrates
     - pass
   * - hop_during_calibration, hop_after_cal_fail
     - hop bit set during the search and after cal_fail: taken as a new
       ratio, calibration restarted
     - pass
   * - fraction_7fffff_800000
     - 20 updates between 30 + 0x7FFFFF and 30 + 0x800000 at random times:
       no torn word at any divider cycle, one load each, lock kept
     - pass
   * - register_range
     - ratios 29.1, 30.7, 31.2 and 28.5, two lock windows and an unmapped
       address: range_error set and cleared, nothing changed, lock kept
     - pass

The bench, run by ``signoff sim signoff/olovar.toml logic``, printed
``failures = 4`` and ``cold_uncalibrated = 0`` over 66 cases in 360 s. The
row logic_cold_starts judges the second figure: the cold starts that do not
lock on the band nearest the target with vctrl inside 0.5 to 1.3 V. It runs
the RTL without gate delays, so the timing of the crossings is left to the
flow. The reset test (tb/reset_test.py) holds reset with every input driven
and both clocks running, and reads every output on four cycles of reset and
sixteen cycles after it, with every register address read back. It printed
``unknown_outputs = 0``. With the planted fault that keeps the band with the
larger error (tests/faults/band_search_larger_error.patch) applied to a
copy, 13 of the 15 cold starts with the tt table either raised cal_fail or
kept the farther band, among them the two at 29.20 and 30.30 that sign-off
reruns for the fault (bench logic_search).

6. Open points
==============

The analog top has no divider reset, so ``div_run`` has no pin to drive
there yet. The divider release and the standby hold rely on it.

The group is chosen from group 0's secant over codes 20 and 46, whose
voltages follow the supply (0.735 and 1.164 V at ff_cold's 1.89 V), with
each further svar unit taken to add GAIN's group step (3/16) of that gain.
The oscillator's measured step is 3.0/16 at tt, 3.5/16 at ss_hot and
2.75/16 at ff_cold. Four cold starts (ss_hot at 29.6 to 29.8, ff_cold at
29.3) therefore keep a group 7 to 10 MHz/V farther from 80 MHz/V than
counting each group would give, which the bench counts as failures. With
the plant's tuning curves the gain at the lock point of the group kept
ranges from 59 to 112 MHz/V over the cold starts (for example 112 MHz/V in
band 6, group 2 at ss_hot and 29.60), so the 80 MHz/V within 10% is not met
at the corners.
