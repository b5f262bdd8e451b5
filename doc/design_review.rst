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
     - Open. The vdac and comparator exist and the pump bench drives the
       preset path, but the relock model and the logic's entry and exit are
       not built (relock row pending).
   * - DR-02
     - blocker
     - A four-step binary band search returns the band that brackets the
       target, which at N = 30.23 needs vctrl 0.36 V, and cal_fail never
       rises.
     - Both bracketing bands are counted for 2048 cycles and the smaller
       error is kept. cal_fail is raised for a final error above half a step
       plus one count.
     - Open. The calibration logic is not built (logic_bench pending). The
       loop bench picks the band nearest the target from the oscillator's
       own frequencies.
   * - DR-03
     - blocker
     - A reference toggle made on the rising edge is sampled inside its own
       transition in lock, so ref_lost fires falsely.
     - Every crossing is made on the falling edge of the reference.
     - Open. The loss-of-reference logic is not built (logic_bench pending).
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
       it. Gains of every band that can lock wait for the model's sweep.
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
     - Open for peaking (model pending). The vco bench and the loop bench
       measure the load on vctrl (2.7 pF at tt from the loop bench), the
       settling run carries it, and the filter's values were chosen with it.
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
     - Open. The register block and handshake are not built (logic_bench
       pending).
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
     - Open. The model and the gate bench are not built (bandwidth, peaking
       and standby_pulse rows pending).
