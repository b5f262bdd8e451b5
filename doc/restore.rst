================================
Olovar vctrl record and restore
================================

1. Design
=========

At standby entry the voltage on C1 is recorded as a 6-bit code, and at exit
the code is written back through the pump's preset switches. The path uses
the vctrl DAC (a resistor string with a two-amplifier buffer), the clocked
comparator between C1 and the DAC output vset, and the preset switches from
vset to the pump output and to C1. The pump is disabled through both steps.

The record is a successive approximation, most significant bit first. Each
trial code is applied, the DAC settles, and the comparator is clocked once. A
bit is kept when q is high, which means that C1 lies above vset. While the
record runs, ``dac_half`` is asserted, which lowers every tap by half a step,
so the search ends on the code nearest the held voltage rather than the one
below it. The restore applies that code with ``dac_half`` low and closes the
preset switches until C1 has settled.

The string holds 114 units and a half unit made of two units in parallel.
The half unit sits below the string while ``dac_half`` is low and above it
while ``dac_half`` is high. Each position has its own bypass switch, under a
tenth of a unit, so tap k lies at vdd (24.5 + k) / 114.5 for the restore and
half a step lower for the record. Codes 0 to 63 span 0.404 to 1.307 V at the
worst supplies, and one step is 15.7 mV at 1.8 V (16.5 mV at 1.89 V). The
DAC's buffer offset and string errors are common to the record and the
restore and cancel.

The ports of the path are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Description
   * - ``code5`` .. ``code0``
     - vdac
     - DAC code, the trial code during the record
   * - ``en``
     - vdac
     - DAC enable
   * - ``half``
     - vdac
     - lowers every tap by half a step while high (``dac_half`` of
       pll_core and olovar_analog)
   * - ``clk``, ``q``
     - comparator
     - evaluates while ``clk`` is high, ``q`` high when C1 lies above vset,
       held until the next evaluation
   * - ``preset``
     - cp
     - connects vset to the pump output and to C1

2. Timing
=========

The pump bench drives the record and restore with the timing given in the
following table. The logic's own sequence must allow at least these times.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - trial code to comparator clock
     - 340 ns
   * - comparator clock high
     - 20 ns
   * - one bit
     - 400 ns
   * - ``dac_half`` low to preset closed
     - 300 ns
   * - preset closed
     - 2.0 us
   * - preset open to settled vctrl
     - 400 ns

3. Error budget
===============

The restore error is the restored vctrl less the recorded one. Its parts are
given in the following table against the 15 mV limit of the architecture's
standby section.

.. list-table::
   :header-rows: 1

   * - Part
     - Bound
     - Reason
   * - rounding
     - 8.3 mV
     - half a step at 1.89 V; the half-step switches move it by under 0.1
       step
   * - comparator offset
     - see section 4
     - input pairs of 16 um2 (nfet) and 8 um2 (pfet), latch pair of 1 um2
       behind the preamplifier's gain of about 2
   * - charge injection
     - under 0.1 mV
     - the preset switches release about 2 fC onto the 120 pF of C1
   * - droop during the record
     - under 0.1 mV
     - under 1 nA of leakage over 2.4 us on C1
   * - DAC buffer offset and string error
     - none
     - the same taps and buffer serve the record and the restore

4. Results
==========

The pump bench (``python3 benches/pump_bench.py``) holds C1 at four voltages
between codes, records each with the sequence above and restores it. The
held voltages lie 0.45, 0.55, 0.35 and 0.6 of a step above the codes just
below 0.50, 0.77, 1.03 and 1.29 V, so that rounding alone gives errors near
its bound. The comparator's offset is measured in a deck of its own, on a
second instance, from slow ramps of its input difference at 0.5, 0.9 and
1.3 V, so under mismatch it is a sample of the offset's spread rather than
the offset of the recording instance. The results are given in the following
table, from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Error at each held voltage (mV)
     - restore_error_mv
     - comparator_offset_mv
   * - tt
     - -5.4, +2.1, +0.7, +6.0
     - 6.0
     - 1.34
   * - ss_hot
     - -5.0, +1.6, +0.1, +5.4
     - 5.4
     - 1.33
   * - ss_hot at -40 C
     - -5.0, +0.3, -0.7, -5.5
     - 5.5
     - 1.16
   * - tt, sample 1
     - +9.8, +4.3, +5.9, -0.3
     - 9.8
     - 6.85
   * - tt, sample 2
     - +7.1, -1.0, -0.6, +6.6
     - 7.1
     - 2.84
   * - tt, sample 3
     - -6.7, +4.7, +4.2, -4.3
     - 6.7
     - 9.65
   * - tt, sample 4
     - +7.8, +5.7, +1.0, +5.8
     - 7.8
     - 1.66
   * - tt, sample 5
     - -18.1, -8.8, -9.1, -7.2
     - 18.1
     - 14.15

The runs are ``signoff sim`` of the pump bench at each corner and, for the
samples, at tt with five fixed-seed mismatch samples. The restore error stays
within 15 mV at tt, ss_hot and the slow-cold crossing and in four samples,
and is 18.1 mV in sample 5, where the comparator's offset exceeds the 6.7 mV
that rounding leaves. The offset is therefore still open, and auto-zero of
the preamplifier or a preamplifier gain near 10 is the next step. At ff_cold
the held voltage did not take (C1 read 0.053 V at every record), so that run
gave no valid restore figure. The bench now stops when C1 is more than 5 mV
from the held voltage, and the cause at ff_cold is still open.

At 1.71 V the DAC's buffer falls short of the top taps (code 63 restores to
1.291 V at ss_hot and to 1.280 V at -40 C), so a vctrl held above about
1.28 V cannot be restored within the budget there. The highest held voltage
of the bench, 1.286 V, lies just inside.
