==================
Olovar oscillator
==================

1. Design
=========

The oscillator is a complementary cross-coupled LC oscillator with a pfet
tail, tuned by a band code on a binary MIM bank, a core varactor on vctrl and
a switched varactor array whose group code sets the gain. The wrapper
``cells/top/oscillator.spice`` holds the coil model (1.0 nH, Q of 10 at
3 GHz) and the four leaf blocks.

The core (``vco_core``) has an nfet_01v8_lvt pair of 384 um a side at
l = 0.15 um and a pfet_01v8_lvt pair of 768 um a side at l = 0.35 um, the
shortest the kit allows for that device. Low-threshold pairs are needed
because at ss, -40 C and 1.71 V the ordinary devices leave the tail in
triode. The tail is a pfet_01v8 of 896 by 0.35 um, 56 times its diode, fed
from the bias block's 100 uA through a 95 kOhm and 5.2 pF filter. The enable
acts on the tail's gate: when en is low a transmission gate parts the gate
from the filter and a pfet pulls the gate to vdd. The diode keeps the filter
charged in standby. At exit the gate's own charge is shared with the filter,
so a transmission gate shorts the filter resistor while en is low and for
about 110 ns after it rises (a 130 kOhm, 1.3 pF delay and two inverters),
and the diode recharges the node within about 20 ns.

The tank common mode is the nfet pair's gate-source voltage and biases
nothing. The core varactor (``varactor_core``) is two series pfet_01v8 units
a side with gate biases vb_var0 and vb_var1, after the enhanced-Q varactor
of the reference document on a GNSS receiver (section 2.2). Each of the
three units of ``svar`` sits on vctrl or at vb_var3, and a dummy takes its
place on vctrl when it is parked (section 2.3 of the same document). Every
unit is coupled to the tank through a MIM capacitor of about five times its
own capacitance. Each floating varactor well, dummies included, carries the
kit's nwell-to-substrate junction (sky130_fd_pr__model__parasitic__diode_pd2nw)
sized from the well's area and perimeter, because the pfet model has none.

The bank (``mim_bank``) has a fixed 0.39 pF and four binary bits of about
63 fF differential a step, each switched by an nfet whose width scales with
its bit (560 um for bit 3). Band code 0 is the highest frequency.

2. Ports
========

The ports of the core are given in the following table. The wrapper's ports
are those of the architecture.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V +-5%
   * - outp, outn
     - inout
     - tank
   * - ib_tail
     - in
     - bias current sunk by the bias block, 100 uA at tt
   * - en
     - in
     - high runs the oscillator

3. Testbench
============

The oscillator has two benches, both the command ``benches/vco_bench.py``
on ``benches/vco_points.sp``. The bias block feeds the oscillator, the CML
buffer loads the tank, and the charge pump, disabled, loads ib_cp. vctrl is
driven through 1 kOhm. The points are split over ``OLOVAR_JOBS`` ngspice
runs (default 2), and each bench prints its own wall_s and cpu_s, the
latter counting the script and every simulation it waited for.

Each transient point runs 6 ns from a 12 mA kick and keeps the last 3 ns.
A point fails unless the frequencies of the two halves of that window agree
within 0.2% and the swing exceeds 0.2 V. A figure that is not a finite
number stops the bench.

3.1 Sign-off bench
------------------

The vco bench (``python3 benches/vco_bench.py``) holds the points that the
range rows need: every band in group 0 at vctrl 0.4 and 1.3 V, 32
transient points a corner. The ac runs of the start-up gain in bands 8 and
15 and the operating points of the zero-swing tail margin cost about 4% of
the run and are kept. Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_low_ghz, f_high_ghz, overlap_min_pct
     - ends of the gap-free range holding 2.99 GHz, least overlap of
       adjacent bands over vctrl 0.4 to 1.3 V
   * - f_bBB_v04_ghz, f_bBB_v13_ghz
     - frequency of band BB at vctrl 0.4 and 1.3 V, group 0
   * - startup_gain, startup_gain_b15
     - tank loss conductance with the core off against the net conductance
       with it on, at resonance, in band 8 at 0.85 V and band 15 at 0.4 V
   * - tail_margin_zero_v
     - tail drain-source voltage above its saturation voltage at the
       zero-swing point, the lesser of bands 8 and 15
   * - wall_s, cpu_s
     - the bench's wall time and CPU time

3.2 Full sweep
--------------

The bench vco_full (``python3 benches/vco_bench.py full``) is a recorded
sweep that no row judges. ``make vco-table`` runs it at tt, ss_hot and
ff_cold (``VCO_CORNERS=tt`` runs one corner) into
``build/vco-table/CORNER`` and gathers the figures that each run writes to
``figures.txt`` into ``build/vco-table/table.txt``, which also holds the
gain of every group in every band that can lock and the group 0 tuning
curves at each corner. ``make plots`` draws the tuning plot from its tt
folder.

Its points are every band at vctrl 0.4, 0.7, 0.85, 1.1 and 1.3 V in group
0, every group at 0.5, 0.9 and 1.3 V in bands 3, 6 and 9, band 8 at 0.85 V
with the supply 5% either side of the corner's own, and then every group at
0.7 and 1.1 V in each band whose span meets 2.92 to 3.06 GHz, so 115 points
and six more for each band that can lock (169 at tt). It prints every figure of the sign-off bench from the same point files
and those of the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_bBB_vVVV_ghz
     - frequency of band BB at vctrl VVV (in 10 mV), group 0
   * - kvco_bBB_gG_mhzv
     - gain of group G over vctrl 0.7 to 1.1 V, in every band that reaches
       the lock range (lock_bands of them)
   * - kvco_bBB_gG_vAABB_mhzv
     - gain of group G in bands 3, 6 and 9 over 0.5 to 0.9 and 0.9 to 1.3 V
   * - tail_margin_swing_v, tail_margin_v
     - the least tail margin over every transient window, and the worse of
       it and tail_margin_zero_v
   * - pushing_mhzv
     - frequency change with the supply, band 8 at 0.85 V
   * - swing_min_v, swing_max_v, vcm_v, vcm_min_v, vcm_max_v, core_ma,
       core_max_ma
     - differential amplitude, tank common mode and core current over the
       range and gain points
   * - vctrl_load_g0_pf, vctrl_load_g3_pf
     - capacitance into vctrl at 1 MHz in groups 0 and 3

The table adds nearest_gain_err_pct, the largest distance from 80 MHz/V of
the nearest group over the bands that can lock.

3.3 Held codes against temperature
----------------------------------

The bench vco_drift (``python3 benches/vco_bench.py drift``) holds the row
held_codes_drift at tt. It runs the logic's calibration (model.calibration)
for 29.2, 29.9 and 30.6 from oscillator points at the corner's own
temperature, and then runs each kept band and group at vctrl 0.4 and 1.3 V
at -40 and 125 C, in decks whose own ``.temp`` follows the corner's header,
with band 8 at 0.85 V at all three temperatures. Its figures are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - rRRRR_band, rRRRR_group
     - band and group kept for ratio RR.RR
   * - rRRRR_TEMP_margin_mhz
     - how far the target lies inside the kept band and group's span over
       vctrl 0.4 to 1.3 V at TEMP (m40c, 27c, 125c), negative outside it
   * - held_margin_mhz, held_unreached
     - the least margin away from the calibration's temperature, and the
       number of ratios and temperatures whose margin is negative
   * - tc_ppm_per_c
     - frequency change of band 8, group 0 at 0.85 V from -40 to 125 C,
       per degree, against its value at the corner's temperature

4. Results
==========

4.1 Sign-off bench
------------------

The sign-off bench was run by ``OLOVAR_JOBS=2 signoff sim
signoff/olovar.toml vco --corner CORNER --out build/sim/vco-CORNER -j 1`` at
tt, ss_hot and ff_cold on commit e1995c8, on the schematic, while the
machine was shared with other runs at a load near 9 on 8 cores. Each of its
32 point files, their tail files and its four ac files is byte for byte the
file of the same name in the full sweep of the same corner (section 4.2),
so its figures equal the full sweep's. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Target
   * - f_low_ghz
     - 2.80872
     - 2.74696
     - 2.81781
     - at most 2.92
   * - f_high_ghz
     - 3.18998
     - 3.16190
     - 3.14841
     - at least 3.06
   * - overlap_min_pct
     - 136.086
     - 108.068
     - 118.720
     - at least 25
   * - startup_gain_b15
     - 5.694
     - 3.449
     - 8.400
     - at least 3
   * - tail_margin_zero_v
     - 0.406
     - 0.376
     - 0.492
     - above 0
   * - wall_s
     - 144
     - 176
     - 235
     -
   * - cpu_s (CPU-minutes)
     - 207 (3.5)
     - 254 (4.2)
     - 368 (6.1)
     -

The full sweep took 1148 and 1374 CPU-seconds at tt in two runs on the same
machine at about the same load, so the sign-off bench costs 15 to 18% of
it there.

4.2 Full sweep
--------------

The tt, ss_hot and ff_cold columns below come from ``OLOVAR_JOBS=2 make
vco-table`` on commit 4ffe247, on the schematic. Its figures at tt equal
those of the vco bench of commit 67de038, which ran the same sweep, in
every digit printed, and every point file is byte for byte the same. The
crossing columns, the slow-cold crossing (``--corner ss_hot --at
temp=-40``) and fast-hot at low supply (``--corner ff_cold --at temp=125
--at vdd=1.71``), were recorded with commit 3332c43, whose vco bench ran the
same sweep, and the oscillator's cells and the bench deck have not changed
since. The slow-cold run was repeated after the filter bypass was added and
gave the same figures, as the bypass is off while en is held high. The
figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 125 C, 1.71 V
     - Target
   * - f_low_ghz
     - 2.809
     - 2.747
     - 2.818
     - 2.885
     - 2.753
     - at most 2.92
   * - f_high_ghz
     - 3.190
     - 3.162
     - 3.148
     - 3.343
     - 3.075
     - at least 3.06
   * - overlap_min_pct
     - 136.1
     - 108.1
     - 118.7
     - 100.5
     - 166.7
     - at least 25
   * - startup_gain_b15
     - 5.69
     - 3.45
     - 8.40
     - 5.58
     - 3.26
     - at least 3
   * - startup_gain (band 8)
     - 6.70
     - 4.13
     - 9.51
     - 6.55
     - 3.65
     -
   * - tail_margin_zero_v
     - 0.406
     - 0.376
     - 0.492
     - 0.120
     - 0.583
     - above 0
   * - tail_margin_swing_v
     - 0.420
     - 0.415
     - 0.399
     - 0.294
     - 0.491
     - above 0
   * - pushing_mhzv
     - -290
     - -219
     - -312
     - -330
     - -213
     -
   * - swing_min_v, swing_max_v
     - 0.99, 1.12
     - 0.83, 0.98
     - 1.12, 1.24
     - 1.03, 1.17
     - 0.81, 0.92
     - about 1.1
   * - vcm_v
     - 0.500
     - 0.479
     - 0.525
     - 0.520
     - 0.445
     -
   * - core_ma
     - 5.38
     - 4.54
     - 6.42
     - 4.58
     - 5.42
     - 4 to 6
   * - bands reaching the lock range
     - 3 to 11
     - 2 to 9
     - 2 to 11
     - 8 to 15
     - 0 to 7
     -
   * - vctrl_load_g0_pf
     - 2.43
     - 1.95
     - 2.78
     - 2.57
     - 2.00
     -
   * - wall_s, cpu_s
     - 796, 1374
     - 673, 1085
     - 925, 1564
     - 290, not printed
     - 261, not printed
     -

The oscillator draws 9.7 mW at tt against its budget of 10 mW. After a
standby exit at tt (band 8, vctrl 0.85 V) it reaches full swing within 80 ns,
and its current runs about 13% high for the first microsecond while the bias
node recovers. The gain of
each group over the bands that reach the lock range is given in the
following table (MHz/V, 0.7 to 1.1 V). In every such band and corner the
group nearest 80 MHz/V lies within 8.5% of it (nearest_gain_err_pct of 7.95,
8.13 and 6.48% at tt, ss_hot and ff_cold). The gain of every group in every
band and the group 0 tuning curves of each corner are in the table that
``make vco-table`` writes, and the tuning plot of the datasheet
(``doc/plots/tuning_tt.png``) was drawn from its tt folder.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
     - ff_cold
     - ss, -40 C
     - ff, 125 C, 1.71 V
   * - 0
     - 72.5 to 82.2
     - 57.9 to 66.5
     - 64.0 to 72.9
     - 78.1 to 86.8
     - 56.7 to 64.0
   * - 1
     - 85.9 to 97.4
     - 70.8 to 81.1
     - 74.5 to 85.2
     - 91.4 to 101.9
     - 69.1 to 77.8
   * - 2
     - 99.3 to 112.4
     - 83.7 to 95.6
     - 84.8 to 97.3
     - 105.1 to 117.2
     - 81.5 to 91.3
   * - 3
     - 112.9 to 127.4
     - 96.7 to 110.0
     - 95.1 to 109.6
     - 118.2 to 132.2
     - 93.9 to 105.1

4.3 Held codes against temperature
----------------------------------

The bench was run by ``signoff sim signoff/olovar.toml vco_drift --corner
tt -j 1`` with OLOVAR_JOBS=8 on commit 6441371, on the schematic. Its
margins are given in the following table in MHz.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Band, group
     - -40 C
     - 27 C
     - 125 C
   * - 29.2
     - 10, 1
     - -32.7
     - 25.1
     - -43.0
   * - 29.9
     - 7, 0
     - -36.0
     - 25.1
     - -54.4
   * - 30.6
     - 4, 0
     - -36.5
     - 27.6
     - -57.5

The tank moves by -257.9 ppm per degree at fixed codes, 0.81 to 0.96 MHz a
degree in these bands, while a band tunes 55 to 61 MHz over vctrl 0.4 to
1.3 V. Taking the band ends as straight between the calibration's
temperature and each end of the range, the kept codes reach their ratio
for 27.5 to 29.1 C of cooling and 33.6 to 44.8 C of warming at tt. The same
bench at ss_hot (calibrated at 125 C) and ff_cold (calibrated at -40 C) on
the same commit gave 32.1 to 52.6 C of cooling and 33.8 to 72.6 C of
warming. The loop therefore holds lock while the die stays within about
27 C below and 33 C above the temperature at which it calibrated, and a
larger move rails vctrl and drops lock (open list, held_codes_drift).

Within that band the loop follows the drift through vctrl. A die moving by
10 C a ms ramps the output by about 8 MHz a ms at 0.8 MHz a degree. A
type-II loop holds a frequency ramp R with a steady phase of 2 pi R over the
square of its natural frequency, so with a natural frequency above 0.2 MHz
(the model's least bandwidth is 0.716 MHz) the divider edge stays within
2 ps of its lock position, far inside the lock window. This is computed,
not simulated. Most of the drift comes from the low-threshold pfet pair,
whose threshold falls by about 2 mV a degree while its gate capacitance over
the swing rises, as runs of experiment copies at tt showed. A smaller pair
lowers the drift but moves the band plan and with it the gain at lock
(failure note oscillator-temperature-drift).

A standby exit restores vctrl from its record, so a temperature change
during standby adds to the restore error: at about 80 MHz/V and 0.8 to
0.96 MHz a degree it is 10 to 12 mV a degree. The model's relock allows
15 mV, so relock within 5 us from the loop's close holds for a change of
at most about 1.3 C during standby with no other restore error, and about
0.4 C with the worst restore error of the mismatch samples (10.5 mV, pump
bench in the clean-clone run of fefcad9). From the exit request relock
misses 5 us even with no change (open list, relock_from_exit).

5. Limitations
==============

The core current follows the bias block's reference, which moves with vdd
and the resistor corner, so it is 6.42 mA at ff_cold, above the 4 to 6 mA of
the architecture. The same dependence sets the supply pushing of 210 to
330 MHz/V, because the amplitude follows the tail current and the
low-threshold pfet pair's capacitance follows the amplitude. The range has
35 MHz of margin at its bottom at the slow-cold crossing, and its top misses
3.06 GHz at ff with low passives, 125 C and 1.89 V (3.0381 GHz, open list,
range_high_ff_hot), because the top band spreads by 10.0% over the
crossings while the divider's speed row caps it at the slow-cold crossing.

The sign-off bench took 3.5 to 6.1 CPU-minutes a corner on the shared
machine (section 4.1), 13.8 for the three corners, over the 12 CPU-minutes
that the architecture (section 9) gives the vco bench, which must later also
hold the step response and the start-up settling. The 6 ns transient of each
point is most of the cost (of a point's 6.4 s at tt on that machine, about
0.5 s was the reset and 1.2 s the operating point), and a shorter window or
a coarser step would change the figures that the rows judge. Each point now
alters its code and vctrl sources in the running circuit in place of a
reset. At tt (``signoff sim signoff/olovar.toml vco --corner tt -j 1`` with
OLOVAR_JOBS=1, be877f8 against the change of 4e5fcd5) that took the run from
101.1 to 80.2 CPU-seconds with every printed figure the same and every
band-end frequency within 1e-5 ppm. Only the supply points of the full sweep
still reset. In the clean-clone run of b4c9733, with one simulation a bench,
the three corners took 5.3 CPU-minutes.

The varactor gate nodes (64 kOhm behind 4.8 pF) and wells (32 kOhm) move
when the swing builds up and settle over hundreds of nanoseconds, longer than
any point. The gains above are those of the first 6 ns after the operating
point. The loop bench, which starts its points from another initial state
and measures from 24 to 36 ns, finds 71 and 86 MHz/V for groups 0 and 1 in
band 4 at tt, against 81 and 96 MHz/V here.
