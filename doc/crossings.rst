=========================
Olovar corner crossings
=========================

1. Crossings
============

CI judges every row at three corners: tt, ss_hot (ss, 1.71 V, 125 C, high
resistors and capacitors) and ff_cold (ff, 1.89 V, -40 C, low resistors and
capacitors). Each extreme ties slow devices to heat, low supply and large
passives, and fast devices to cold, high supply and small passives. The
specification's ranges also allow the crossings of these ties, so each
block's shortest bench is run once at the crossings given in the following
table, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
     - Reason
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - slow devices at their highest threshold and lowest supply, so stacks
       have the least headroom
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - fast devices with the least drive of the ff corner and the most
       leakage
   * - ss_low_rc
     - ss
     - 1.8
     - -40 and 125
     - low
     - slow devices against small passives, so resistor-referenced currents
       are at their largest
   * - ff_high_rc
     - ff
     - 1.8
     - -40 and 125
     - high
     - fast devices against large passives, so resistor-referenced currents
       are at their smallest

A crossing between passives and transistors has no temperature of its own.
Its nominal 27 C lies between the ends of the range, and no figure here is
worst at mid-range, so these two crossings are run at -40 C and at 125 C
where the bench is short enough. Where only one end could be run, the end
is taken at which the block's weakest figure moves the wrong way, as given
in section 3.

2. Method
=========

``benches/crossings.py`` reads the project's configuration and writes
``build/crossings/olovar_crossings.toml``. It keeps the library, the cells
and the benches, and drops the include of the locked limits, every row and
every planted fault, so that a run prints figures and judges nothing. It
adds the four crossings of section 1 as corners, at 27 C for the two
passives crossings, whose ends are reached with ``--at temp``. The file is
checked with ``signoff validate``.

``make crossings`` writes and checks the configuration and then runs every
bench in turn with one signoff worker, ``--samples 0`` and
``OLOVAR_JOBS=2``, into ``build/crossings/BENCH-CROSSING``. It continues
after a failed run and fails at the end if any run failed. The runs recorded
below were made one at a time by the commands in the following table, each
with ``--samples 0`` and into its own folder under ``build/crossings``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
   * - bias
     - ``signoff sim build/crossings/olovar_crossings.toml bias --corner C``,
       with ``--at temp=-40,125`` for ss_low_rc and ff_high_rc, and
       ``signoff sim signoff/olovar.toml bias --corner tt`` for reference
   * - vco
     - ``OLOVAR_JOBS=2 signoff sim build/crossings/olovar_crossings.toml vco
       --corner C -j 1``, with ``--at temp=-40`` or ``--at temp=125`` for
       ss_low_rc and ff_high_rc, and once more at ff_high_rc with
       ``--at temp=125 --at vdd=1.71``
   * - pump
     - ``signoff sim build/crossings/olovar_crossings.toml pump --corner C
       -j 1``, with ``--at temp=-40`` for ss_low_rc and ``--at temp=125``
       for ff_high_rc, two runs at a time

The pump benches were run on the tree as it stood after
01:45 UTC on 22 December 2026, with the work tree ahead of commit
``5b30cab`` (pump runs at ss_cold and ff_hot_low, started 01:46) and of
commit ``5b10471`` (pump runs at ss_low_rc and ff_high_rc, started 01:51).
The bias and oscillator runs were made between 01:15 and 01:47, on the work
tree ahead of commit ``3332c43`` and, from 01:36, of ``5b30cab``.
The pump at ss_low_rc was later rerun with the same command on the tree of
commit ``dfbe475``, unpacked into a folder of its own, as given in section
3.3.

3. Results
==========

3.1 Bias
--------

The bias forces a fraction of vdd across a unit of R1's own poly resistor,
so Icp * R1 must follow vdd alone. The architecture's loop section allows it
+-5% of the loop gain. The bias bench's figures are given in the following
table. Icp * R1 is the bench's ``icp_r1_v`` (five times ``ib_cp`` times the
replica's R1) over the supply, and its deviation is taken from tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Icp * R1 / vdd
     - Deviation (%)
     - ib_cp (uA)
     - ib_tail (uA)
     - ib_cml (uA)
     - R1 unit (kOhm)
     - Status
   * - tt (reference)
     - 0.872
     - 0
     - 19.8
     - 98.7
     - 49.1
     - 15.86
     - met
   * - ss_cold
     - 0.854
     - -2.0
     - 17.2
     - 86.0
     - 42.7
     - 17.01
     - met
   * - ff_hot_low
     - 0.877
     - +0.6
     - 20.3
     - 100.9
     - 50.3
     - 14.79
     - met
   * - ss_low_rc, -40 C
     - 0.858
     - -1.5
     - 24.2
     - 120.8
     - 60.0
     - 12.78
     - met
   * - ss_low_rc, 125 C
     - 0.877
     - +0.6
     - 22.8
     - 113.9
     - 56.7
     - 13.85
     - met
   * - ff_high_rc, -40 C
     - 0.867
     - -0.6
     - 17.2
     - 85.3
     - 42.5
     - 18.16
     - met
   * - ff_high_rc, 125 C
     - 0.886
     - +1.7
     - 16.2
     - 80.6
     - 40.2
     - 19.69
     - met

Icp * R1 stays within -2.0% and +1.7% of tt at every crossing. The currents
themselves follow vdd over R1 and move from -18% (ff_high_rc, 125 C) to +22%
(ss_low_rc, -40 C) of tt. The bias has no target of its own for them, and
their effect is judged in the oscillator and pump tables below.

3.2 Oscillator
--------------

The vco bench measures every band over vctrl 0.4 to 1.3 V with its bias
block and buffer load. Its figures are given in the following table, with
the rows and targets of the architecture's oscillator section. A status of
missed is marked with an asterisk beside the figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_low_rc, -40 C
     - ss_low_rc, 125 C
     - ff_high_rc, -40 C
     - ff_high_rc, 125 C
     - ff_high_rc, 125 C, 1.71 V
     - Row or target
   * - f_low_ghz
     - 2.885
     - 2.753
     - 2.912
     - 2.799
     - 2.796
     - 2.665
     - 2.676
     - at most 2.92 (range_low)
   * - f_high_ghz
     - 3.343
     - 3.075
     - 3.256
     - 3.121
     - 3.236
     - 3.070
     - 3.085
     - at least 3.06 (range_high)
   * - overlap_min_pct
     - 100.5
     - 166.7
     - 142.2
     - 179.7
     - 82.8
     - 109.3
     - 103.6
     - at least 25 (band_overlap)
   * - startup_gain_b15
     - 5.58
     - 3.26
     - 8.18
     - 5.00
     - 5.77
     - 2.51 *
     - 2.39 *
     - at least 3
   * - startup_gain (band 8)
     - 6.55
     - 3.65
     - 9.28
     - 5.82
     - 6.76
     - 2.87
     - 2.73
     -
   * - tail_margin_v
     - 0.120
     - 0.491
     - 0.127
     - 0.278
     - 0.485
     - 0.702
     - 0.638
     - above 0
   * - core_ma, core_max_ma
     - 4.58, 4.60
     - 5.42, 5.44
     - 6.33, 6.39 *
     - 6.22, 6.26 *
     - 4.65, 4.67
     - 4.42, 4.43
     - 4.14, 4.14
     - 4 to 6
   * - swing_min_v, swing_max_v
     - 1.03, 1.17
     - 0.81, 0.92
     - 1.25, 1.38
     - 1.06, 1.19
     - 0.90, 1.03
     - 0.65, 0.78
     - 0.62, 0.75
     - about 1.1
   * - bands reaching the lock range
     - 8
     - 8
     - 9
     - 10
     - 7
     - 6
     - 7
     -

The three rows hold at these crossings. The narrowest margins are
f_low_ghz at ss_low_rc and -40 C (8 MHz under its limit) and f_high_ghz at
ff_high_rc and 125 C (10 MHz over its limit).

The vco bench was also run at every crossing of 1.71 and 1.89 V with -40
and 125 C for tt, ss with high passives and ff with low passives
(``OLOVAR_JOBS=1 signoff sim signoff/olovar.toml vco --corner C --at
vdd=1.71,1.89 --at temp=-40,125 -j 2`` on commit 80cd10c). Its range
figures are given in the following table in GHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - tt
     - ss, high passives
     - ff, low passives
   * - -40 C, 1.71 V
     - 2.8867 to 3.2903
     - 2.8847 to 3.3428
     - 2.8658 to 3.2169
   * - -40 C, 1.89 V
     - 2.8413 to 3.2216
     - 2.8437 to 3.2759
     - 2.8178 to 3.1484
   * - 125 C, 1.71 V
     - 2.7501 to 3.1161
     - 2.7470 to 3.1619
     - 2.7527 to 3.0748
   * - 125 C, 1.89 V
     - 2.7202 to 3.0773
     - 2.7179 to 3.1221
     - 2.7228 to 3.0381

The top band misses 3.06 GHz at ff, 125 C and 1.89 V, which is the row
range_high_ff_hot on the open list, and the bottom band holds at every one
of these crossings. The top band spreads by 10.0% between that crossing and
the slow-cold one, so a bank that lifts it there also lifts the slow-cold
top past the divider's checked speed (failure note
oscillator-range-top-ff-hot).

Two targets are missed. The start-up loop gain in band 15 falls to 2.51 at
ff_high_rc and 125 C, and to 2.39 with the supply also at 1.71 V, against
the 3 that the architecture asks at ss_hot and the slow-cold crossing. The
oscillator still starts at these crossings and every band gives a
frequency. The worst start-up is thus on the fast side with large passives
and heat, where the resistor-referenced tail current is at its smallest
(ib_tail 80.6 uA against 98.7 uA at tt) and the swing is 0.62 to 0.78 V.
The core current exceeds 6 mA at ss_low_rc, by up to 6.5% at -40 C, because
ib_tail is 22% above tt with the low resistors. The fast-hot crossing with
large passives at 1.71 V is not one of the four of section 1, and it was run
once to bound the start-up gain.

3.3 Detector, pump, filter, DAC and comparator
----------------------------------------------

The pump bench locks the detector, pump and filter on transistors with the
oscillator gain measured in the same run, and records and restores vctrl
through the DAC and comparator with the logic's record timing. The
two-stage comparator with its native input pair was run at the slow-cold and
fast-hot-low crossings by ``signoff sim build/crossings/olovar_crossings.toml
pump --corner C -j 1 --samples 0``, into ``build/crossings/pump-C``, on the
work tree ahead of commit ``9a3c497``. The figures are given in the following
table against the rows and the targets of the architecture's loop, standby
and budget sections. The up current at 1.3 V is judged against the 2% match
of up and down currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - Row or target
   * - ref_spur_dbc
     - -60.7
     - -57.1 *
     - at most -45 (ref_spur), target -60
   * - mismatch_max_pct
     - 1.77
     - 1.71
     - within 2
   * - pfd_reset_ps
     - 376
     - 271
     - at least 150
   * - iup_1v3_ua, icp_ua
     - 84.3, 84.8
     - 99.9, 101.0
     - up current at 1.3 V within 2% of Icp
   * - restore_error_mv
     - 47.8 *
     - 5.1
     - at most 15 (restore_error)
   * - error at each held voltage (mV)
     - -5.0, +47.8, +23.8, -5.5
     - -3.8, +1.9, -0.1, +5.1
     -
   * - comparator_offset_mv
     - 0.44
     - 0.19
     - under 3.5 (restore budget)
   * - comparator_delay_ns
     - 0.95
     - 0.77
     - under 9.5, when the logic reads q
   * - comparator_supply_ua
     - 15.8
     - 22.3
     -
   * - leak_off_na
     - 0.0008
     - 0.244
     -
   * - band, group, vlock_v
     - 9, 0, 0.847
     - 0, 1, 0.812
     -
   * - kvco_mhz_per_v
     - 94.4
     - 85.4
     -

The comparator holds its offset and decision time at both crossings. In
that run the restore error missed its row at ss_cold, because the DAC's
output rose too slowly there: after the step from code 8 to code 32 vset
reached 0.758 V of 0.829 V when the comparator was clocked 240 ns later, and
after the step from 32 to 48 it reached 1.021 V of 1.075 V, so two records
kept a bit they should have dropped (failure note "restore: DAC too slow for
the record at the slow-cold crossing"). A hold of 480 ns a trial code was
tried. The first rerun at ss_cold on commit ``ef9fef0`` stopped in the
bench's calibration, whose predicted band pair (7 and 8) lay wholly above
the target, and the bench now moves the pair onto the target as the logic's
bracketing count does (failure note "Pump bench calibration missed the band
at the slow-cold crossing"). The rerun on the tree of commit ``e5fe3a5``
(``signoff sim build/crossings/olovar_crossings.toml pump --corner ss_cold
-j 1 --samples 0``) picked band 9, group 0 and locked at 0.852 V, with a
reference spur of -60.6 dBc, codes 8, 28, 45 and 63, restore errors of
-5.0, +0.4, -0.6 and -5.5 mV, and the comparator's offset and delay
unchanged at 0.44 mV and 0.95 ns. The longer hold was withdrawn after a
mismatch sample at tt read 654.7 mV, which came from a stop that the record
run stepped over and not from the DAC (failure note "DAC output stops rising
in one mismatch sample"). The low-threshold DAC mends the crossing with the
logic's 240 ns (section 3.3.1). The reference spur misses
the design target of -60 dBc at ff_hot_low by 2.9 dB and keeps 12.1 dB of
margin to its row.

The passives crossings were run with the earlier comparator (complementary
input pairs) and the earlier bench, which allowed 340 ns from each trial
code to the comparator clock and started every record from an operating
point at the first trial code. ss_low_rc was
run at -40 C, where the pump current is at its largest and the pfet
threshold at its highest, so the up current has the least headroom at 1.3 V.
ff_high_rc was run at 125 C, where the pump current is at its smallest and
the leakage at its largest. Their figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_rc, -40 C
     - ff_high_rc, 125 C
     - Row or target
   * - ref_spur_dbc
     - -56.2 *
     - -66.5
     - at most -45 (ref_spur), target -60
   * - mismatch_max_pct
     - 1.62
     - 1.37
     - within 2
   * - pfd_reset_ps
     - 329
     - 247
     - at least 150
   * - iup_1v3_ua, icp_ua
     - 119.0, 119.5
     - 80.2, 80.7
     - up current at 1.3 V within 2% of Icp
   * - restore_error_mv
     - 5.86
     - 4.77
     - at most 15 (restore_error)
   * - leak_off_na
     - 0.0005
     - 0.286
     -
   * - band, group, vlock_v
     - 8, 1, 0.815
     - 0, 2, 0.990
     -
   * - kvco_mhz_per_v
     - 65.9
     - 69.1
     -

The reference spur misses the design target at ss_low_rc by 3.8 dB and
keeps 11.2 dB of margin to its row.

The ss_low_rc column comes from a rerun on the tree of commit ``dfbe475``,
whose cells, pump deck and pump bench script are those of the first run. The
first run gave an up current of 148.5 uA and an Icp of 149.2 uA, 1.23 times
five times the bias bench's ib_cp, with a mismatch of 1.75% and a spur of
-54.5 dBc. The rerun repeats its calibration, detector reset, restore error
and leakage exactly, but gives Icp = 119.5 uA, 0.988 times five times ib_cp,
close to the other crossings (0.987 to 0.996). With the bias bench's R1 this
puts Icp * R1 / vdd at 0.848, 2.7% under tt. The tree of commit ``4c6cea2``
gives the same Icp (119.45 uA), with its own calibration (vlock 0.873 V,
92.7 MHz/V) and a spur of -52.7 dBc.

The bias loop has one operating point at this crossing. Broken at the
reference's gate, it returns a gate voltage that falls monotonically and
meets the driven one once, and the op from several starting points, vdd
swept up and down, and supply ramps of 10 ns to 20 us all give ib_cp =
24.184 uA. The same holds at the three corners and the other crossings. The
first run's up current and Icp are both 1.249 times the rerun's and were
reproduced on neither tree, so they are replaced. The failure note "bias:
pump current above five times ib_cp at ss_low_rc, -40 C" gives the runs.

3.3.1 Rerun with the low-threshold DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump bench was rerun at the four crossings after the DAC's tree and
nfet half became low-threshold, with the bench's read checks, the DAC
enabled as each record starts and the DAC step probe, by the pump entries of
the Makefile's crossing runs (``OLOVAR_JOBS=2 signoff sim
build/crossings/olovar_crossings.toml pump --corner C -j 1 --samples 0
--out build/crossings/pump-C``, with ``--at temp=-40`` for ss_low_rc and
``--at temp=125`` for ff_high_rc, two runs at a time). The bench and cells
were those of commit ``77756dc``, as the later commits up to ``6c1dcca``
change only comments and notes. The figures are given in the following
table, and they replace the restore figures of the tables above.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_low_rc, -40 C
     - ff_high_rc, 125 C
     - Row or target
   * - restore_error_mv
     - 1.87
     - 6.44
     - 4.08
     - 6.80
     - at most 15 (restore_error)
   * - error at each held voltage (mV)
     - -1.3, -1.4, +1.9, +1.6
     - -1.6, +4.9, +4.6, -6.4
     - -2.9, -2.3, +3.0, +4.1
     - +1.0, -6.8, +5.3, -1.0
     -
   * - codes
     - 8, 27, 45, 63
     - 7, 27, 44, 61
     - 7, 24, 42, 59
     - 6, 23, 41, 57
     -
   * - dac_settle_mv
     - 0.33
     - 0.02
     - 0.09
     - 0.14
     - within 2 at the read instant
   * - ref_spur_dbc
     - -60.6
     - -57.1 *
     - -52.7 *
     - -65.3
     - at most -45 (ref_spur), target -60
   * - mismatch_max_pct
     - 1.77
     - 1.71
     - 1.62
     - 1.37
     - within 2
   * - pfd_reset_ps
     - 376
     - 271
     - 329
     - 246
     - at least 150
   * - iup_1v3_ua, icp_ua
     - 84.3, 84.8
     - 99.9, 101.0
     - 119.0, 119.4
     - 80.2, 80.8
     - up current at 1.3 V within 2% of Icp
   * - comparator_offset_mv, comparator_delay_ns
     - 0.44, 0.95
     - 0.19, 0.77
     - 0.19, 1.05
     - 0.44, 0.61
     - under 3.5 mV, under 9.5 ns
   * - band, group, vlock_v
     - 9, 0, 0.852
     - 0, 1, 0.817
     - 8, 1, 0.873
     - 0, 1, 0.929
     -
   * - kvco_mhz_per_v
     - 94.9
     - 85.3
     - 92.7
     - 79.5
     -
   * - CPU (min)
     - 4.95
     - 4.44
     - 5.73
     - 4.03
     -

The restore error holds its row at every crossing, and at ss_cold it falls
from 47.8 to 1.87 mV, the same figure as the restore_error_slow_cold row of
the project's configuration at those conditions. The DAC step probe stays
0.33 mV or less short of the settled output at the instant that the logic
reads the comparator. The reference spur misses the design target at
ff_hot_low and ss_low_rc, -40 C by 2.9 and 7.3 dB, and keeps 12.1 and 7.7 dB
of margin to its row.

3.4 Divider
-----------

The divider's cells and benches changed after the crossings above were run:
TSPC first and second cells, a buffer with low-threshold inverters behind
source followers, and the moduli bench at 50 steps a period with the real
loads on ``mod0`` (Olovar divider chain, sections 3 and 5). The moduli bench
was run again at the four crossings with these cells by ``make crossings``'
divider entries (``OLOVAR_JOBS=1 signoff sim
build/crossings/olovar_crossings.toml divider --corner C --at temp=T -j 1
--samples 0``, all four at once on a work tree of main with the rework,
schematic). Its figures are given in the following table, with the tank's
amplitude a side and common mode at the corner's top band.

.. list-table::
   :header-rows: 1

   * - Crossing
     - count_errors
     - Top band (GHz)
     - Tank (V)
     - buffer_mw, divider_mw
   * - ss_cold
     - 0 of 62
     - 3.347
     - 0.584, 0.533
     - 4.40, 0.68
   * - ff_hot_low
     - 0 of 62
     - 3.064
     - 0.461, 0.455
     - 5.50, 0.76
   * - ss_low_rc, 125 C
     - 0 of 62
     - 3.118
     - 0.594, 0.549
     - 5.66, 0.82
   * - ff_high_rc, 125 C
     - 0 of 62
     - 3.057
     - 0.394, 0.424
     - 5.77, 0.85

The chain counts every modulus and both modulator sequences right at all
four, including ff_high_rc at 125 C, where the tank swings least (0.394 V a
side). Each run took 20 to 21 CPU minutes while ten simulations shared the
machine's 8 cores.

The slow-cold crossing (ss, 1.71 V, -40 C, high resistors and capacitors)
is ss_hot's process, supply and passives at -40 C, so the one-corner rows of
the project's configuration at ``corners = ["ss_hot"]`` and
``at = {temp = -40}`` are that crossing. Its speed check, row
divider_speed_margin_slow_cold, counts right at 1.2 times the top band
there (4.017 GHz, Olovar divider chain, section 4), which the first cut's
buffer could not clock at all (failure note divider-slow-cold-clock).

4. Cases listed
===============

The slow-cold crossing was where the first cells failed two rows of the
locked limits: divider_moduli could not be judged, because the buffer gave
the chain no clock at ss_cold, and restore_error missed, because the DAC rose
too slowly for the logic's trial codes. Both cases are now rows of the
project's configuration with ``corners = ["ss_hot"]`` and ``at = {temp =
-40}``, which is the slow-cold crossing (divider_speed_margin_slow_cold
and restore_error_slow_cold, section 3.3.1).
The design targets missed at a crossing are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Row or target
   * - oscillator
     - ff_high_rc, 125 C (and at 1.71 V)
     - startup_gain_b15 of 2.51 (2.39)
     - at least 3
   * - oscillator
     - ss_low_rc, -40 C and 125 C
     - core_max_ma of 6.39 and 6.26
     - 4 to 6 mA
   * - pump
     - ff_hot_low, ss_low_rc at -40 C
     - ref_spur_dbc of -57.1 and -52.7
     - -60 dBc

5. Not run
==========

The following were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Bench or block
     - Reason
   * - clk_gate
     - it has no bench of its own, and the gate bench is not built
   * - vco and bias at 27 C for the passives crossings
     - both ends of the temperature range were run in its place
   * - pump at ss_low_rc, 125 C and ff_high_rc, -40 C
     - one end was run, as given in section 3.3
   * - full divider bench (speed sweep)
     - about 65 CPU minutes a crossing
   * - loop bench at ss_cold
     - about 15 minutes on two cores, which did not fit after the block
       benches
   * - model bench
     - not a block bench
