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

A code reaches the buffer's input (the tap) through a tree of six
transmission gates in series, one for each bit. Every gate is low-threshold
(nfet_01v8_lvt 1 by 0.15 um, pfet_01v8_lvt 2 by 0.35 um), because near 0.8 V
at ss, -40 C and 1.71 V both halves of a standard-threshold gate sit at their
thresholds. The buffer is two 5T amplifiers on one output, a low-threshold
nfet pair with low-threshold mirror loads for the middle and top of the range
and a standard pfet pair for the bottom. No single low-threshold pair spans
0.4 to 1.3 V at 1.71 V, as an nfet_01v8_lvt pair needs about 0.58 V of
gate-source voltage and a pfet_01v8_lvt pair about 0.53 V at ss, -40 C.

The string holds 114 units and a half unit made of two units in parallel.
The half unit sits below the string while ``dac_half`` is low and above it
while ``dac_half`` is high. Each position has its own bypass switch, under a
tenth of a unit, so tap k lies at vdd (24.5 + k) / 114.5 for the restore and
half a step lower for the record. Codes 0 to 63 span 0.404 to 1.307 V at the
worst supplies, and one step is 15.7 mV at 1.8 V (16.5 mV at 1.89 V). The
DAC's buffer offset and string errors are common to the record and the
restore, so they move the record's thresholds and the restored taps
together.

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
     - evaluates while ``clk`` is high, ``q`` high when ``inp`` (C1) lies
       above ``inn`` (vset), held until the next evaluation
   * - ``preset``
     - cp
     - connects vset to the pump output and to C1

2. Comparator
=============

The comparator is a two-stage preamplifier ahead of a clocked latch, with a
set-reset pair that holds q between decisions. The preamplifier runs
continuously, so it has the whole DAC settling time to follow its input,
and the latch needs only to resolve its amplified output while the clock is
high. Its ports are unchanged.

The first stage is one pair of native nfets (nfet_03v3_nvt). Their
gate-source voltage at 2.5 uA lies between -0.17 and +0.17 V over the whole
input range at every corner and crossing, so a single pair with resistor
loads to vdd stays saturated from 0.36 to 1.45 V, the range of C1 and vset
over supplies of 1.71 to 1.89 V. Complementary nfet and pfet pairs could not cover that
range at 1.71 V and -40 C (comparator-input-range note). The second stage, an
nfet pair with larger loads, brings the gain ahead of the latch to about 40,
so the latch's own mismatch reaches the input divided by that gain. The
stages are given in the following table.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Tail
     - Load
     - Gain (design)
   * - first
     - native pair, 240 by 0.9 um (216 um2)
     - 5 uA
     - 10 units (79 kOhm) a side to vdd, 0.17 V drop
     - 4.5
   * - second
     - nfet pair, 16 by 1 um
     - 5 uA
     - 24 units (190 kOhm) a side to vdd, 0.4 V drop, 32 fF against kickback
     - 9
   * - latch
     - clocked tail, nfet input pair 2 by 0.5 um, cross-coupled inverters
     - while clk is high
     - precharged high while clk is low
     -

The tails mirror a 10 uA reference set by 14 resistor units and a diode, and
the loads are units of the same resistor, so the drops and the gains follow
the supply and not the resistor corner. The kit's threshold mismatch alone
puts about 0.6 mV (one sigma) on the native pair, and the second stage and
the latch add about 0.3 mV each behind the gain.

3. Timing
=========

The logic (vctrl_sar) holds each trial code for 24 reference cycles before
it raises the comparator clock for one cycle, and it reads q and applies the
next trial code at the edge that ends the clock. The pump bench follows that
timing, as given in the following table, and gives the restore less preset
time than the logic's default.

The 240 ns hold is kept. With the low-threshold tree and nfet half, the DAC
follows a rising trial code within the hold at the slow-cold crossing
(section 6), so the 480 ns hold that once mended that crossing was not
tried again, and the logic, its bench's plant and the calibration emulation
are unchanged. The 654.7 mV sample that had withdrawn the 480 ns hold came
from the bench, not from the DAC (failure note "DAC output stops rising in
one mismatch sample").

.. list-table::
   :header-rows: 1

   * - Step
     - Logic
     - Pump bench
   * - DAC enabled
     - with the record's start
     - with each record's start
   * - trial code to comparator clock
     - 24 cycles, 240 ns
     - 240 ns
   * - comparator clock high
     - 1 cycle, 10 ns
     - 10 ns
   * - q read after the clock rises
     - at the edge that ends the clock
     - 9.5 ns
   * - one bit
     - 25 cycles, 250 ns
     - 250 ns
   * - ``dac_half`` low to preset closed
     - the restore is a separate step at standby exit
     - 300 ns
   * - preset closed
     - ``preset_wait``, 384 cycles (3.84 us) by default
     - 2.0 us
   * - preset open to settled vctrl
     -
     - 400 ns

4. Error budget
===============

The restore error is the restored vctrl less the recorded one. The record
places C1 between two of its own thresholds, which lie half a step below
adjacent taps, so the restored tap lies within half a step of C1 plus the
comparator's offset. The parts of the error are given in the following
table against the 15 mV limit of the architecture's standby section.

.. list-table::
   :header-rows: 1

   * - Part
     - Bound
     - Reason
   * - rounding
     - 8.3 mV
     - half a step at 1.89 V
   * - comparator offset
     - 3.5 mV
     - about 0.9 mV (one sigma) at the input, from 60 fixed-seed draws of
       the comparator alone with the comparator deck's stimulus at tt,
       taken to four sigma
   * - half-step shift
     - 1.5 mV
     - mismatch of the half unit and its switches, and the change of the
       buffer's error from one tap to the next (1.3 mV between codes 54 and
       55 at ff_cold)
   * - charge injection
     - under 0.1 mV
     - the preset switches release about 2 fC onto the 120 pF of C1
   * - droop during the record
     - under 0.1 mV
     - under 1 nA of leakage over 1.5 us on C1
   * - sum
     - 13.5 mV
     -

5. Bench
========

The pump bench (``benches/pump_bench.py``) calibrates its own band and group,
runs ``benches/pump.sp`` three times and ``benches/pump_offset.sp`` once.
Each run of pump.sp places only the parts that it drives. With the shorter
calibration below, this brought one bench run from 8 to 13 CPU-minutes down
to 2.5 to 4.2 (restore-bench-runtime note).
The runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Parts
     - Figures
   * - calibration (pump_osc.sp)
     - bias, oscillator with its coil, cml2cmos, idle pump
     - band, group, vlock_v, kvco_mhz_per_v, osc_halves_ppm
   * - static currents (pump.sp)
     - a copy of the pump with its bias, output held at 0.4 to 1.3 V
     - mismatch, icp_ua, ibleed_ua, lock_offset_ns, leak_off_na
   * - lock run (pump.sp)
     - detector, pump, filter, oscillator held off as the load on vctrl
     - pfd_reset_ps, drift_mv_per_us, vctrl_lock_v, ref_spur_dbc
   * - record and restore (pump.sp)
     - DAC, comparator, pump with its preset switches, filter, oscillator
       load
     - restore_error_mv, each record's code and error, dac_settle_mv
   * - comparator (pump_offset.sp)
     - a second comparator alone
     - comparator_offset_mv, comparator_delay_ns, comparator_supply_ua

The calibration searches the band from the end bands and the two codes that
bracket the target at 0.85 V (7 ns runs), takes the group whose gain between
0.7 and 1.1 V lies nearest 80 MHz/V, measuring the middle groups first, and
compares the two codes again in that group, as the logic does. The
frequency curve bends between the gain points, so the lock voltage and the
gain at lock come from two more points 0.1 V apart around the lock voltage
that the chosen band's points predict. Each oscillator run starts from a
current kick and is measured from 4 to 10 ns at a 6 ps step.

The points of one band and group share an ngspice session in pipe mode,
and each vctrl is altered into the running circuit, so the kit loads once
for each band and group that the search visits (eight sessions for twelve
points at tt) and each point's frequency is the same to the last digit as
that of a run of its own. The codes stay wired to vdd and ground, because
driving them from sources (which would let one session hold the whole
search) moved the points by -5 to +20 ppm. The pump decks save only the
vectors that they read.

The DAC is enabled as each record starts, as the logic does, so the first
trial code rises from a disabled DAC, and it stays enabled through the
restore that follows. The logic instead disables it through standby and
enables it together with the preset at exit. After the last restore the DAC
alone steps through codes 8, 32 and 48, 1 us each, with ``dac_half`` high and
the preset open. vset at the instant that the logic would read q, less vset
at the end of the step, is printed for the two rising steps (dac_step_32_mv,
dac_step_48_mv), and the larger magnitude as dac_settle_mv.

The control stops the transient at every read instant, reads q, alters the
next trial code and sets the next stop. Each stop is ``stop when time ge``,
deleted once it has fired, and the control echoes the instant that each stop
reached. ngspice ignores a stop set at a time that the run has already
passed, with only a warning, and every later read then sees the run's last
point, so the bench fails where a read lies more than 100 ps (one source
edge) from its plan or the log holds that warning (failure note "Record run
read past its stops").

In the record run, ideal switches tie C1, the pump output and vctrl to the
held voltage while ``hold_on`` is high, so the operating point holds them
whichever method ngspice needs to find it (restore-ff-cold-hold note). The
four records share one run. Each later record is held for 4 us first, as the
varactors' bias nodes take microseconds to follow a step of vctrl
(restore-varactor-memory note). The held voltages lie 0.45, 0.55, 0.35 and
0.6 of a step above the codes just below 0.50, 0.77, 1.03 and 1.29 V, so that
rounding alone gives errors near its bound.

The comparator deck ramps the input difference from -15 to +15 mV at 0.4,
0.85 and 1.3 V, 0.25 mV a decision, with the clock high for 10 ns every 20
ns. The offset is the input half a period before the decision that first
reads high, and the decision time runs from that clock edge to q. An
offset beyond 15 mV, or a rise of q outside the clock's high time, stops
the bench. As a
second instance it gives a sample of the offset's spread under mismatch,
while the recording instance's offset shows in the restore error.

6. Results
==========

The results are given in the following table, from the schematic. They come
from one run of ``signoff sim signoff/olovar.toml pump -j 2`` on commit
``77756dc``, which ran tt, ss_hot and ff_cold, five fixed-seed mismatch
samples at tt, and the slow-cold crossing (ss, -40 C, 1.71 V) of the
restore_error_slow_cold row. dac_settle_mv is the larger shortfall of the
DAC step probe (section 5). The other crossings are given in the crossings
note.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes
     - Error at each held voltage (mV)
     - restore_error_mv
     - dac_settle_mv
     - comparator_offset_mv
     - comparator_delay_ns
     - CPU (min)
   * - tt
     - 7, 24, 41, 58
     - +4.2, +0.3, -0.7, -0.9
     - 4.2
     - 0.03
     - 0.44
     - 1.07
     - 4.6
   * - ss_hot
     - 7, 27, 44, 62
     - -8.3, -0.5, -2.3, -1.4
     - 8.3
     - 0.12
     - 0.44
     - 0.95
     - 4.3
   * - ff_cold
     - 5, 22, 37, 54
     - +1.4, +1.5, +1.9, +1.8
     - 1.9
     - 0.07
     - 0.19
     - 0.59
     - 6.4
   * - tt, sample 1
     - 6, 24, 41, 58
     - -10.5, +3.3, +3.9, +1.3
     - 10.5
     - 0.03
     - 0.19
     - 0.67
     - 4.9
   * - tt, sample 2
     - 7, 24, 41, 58
     - +6.1, +2.6, -0.3, -7.2
     - 7.2
     - 0.08
     - 0.56
     - 0.66
     - 4.7
   * - tt, sample 3
     - 7, 24, 41, 58
     - +0.7, +3.2, +0.1, +1.6
     - 3.2
     - 0.09
     - 0.69
     - 0.82
     - 4.4
   * - tt, sample 4
     - 7, 24, 41, 58
     - +3.4, -3.0, -0.9, +1.1
     - 3.4
     - 0.04
     - 1.69
     - 0.64
     - 4.2
   * - tt, sample 5
     - 7, 24, 41, 58
     - +5.3, +2.6, +0.6, -0.6
     - 5.3
     - 0.04
     - 0.44
     - 0.82
     - 4.2
   * - slow-cold (ss_hot at -40 C)
     - 8, 27, 45, 63
     - -1.3, -1.4, +1.9, +1.6
     - 1.9
     - 0.33
     - 0.44
     - 0.95
     - 4.5

The restore error stays within 15 mV at every corner, in every sample and at
the slow-cold crossing, with 10.5 mV in sample 1 the worst. At the
slow-cold crossing the DAC now follows each rising trial code within the
logic's 240 ns (0.33 mV short at the read instant on the probe's
steps), where the earlier DAC left vset 71 mV short and the error reached
47.8 mV (failure note "restore: DAC too slow for the record at the slow-cold
crossing"). The comparator decides within 1.1 ns of its clock edge with less
than 0.25 mV of input, against the 9.5 ns before the logic reads q, and
draws 16 to 24 uA (27 to 46 uW).

The CPU times are the bench's own figure (cpu_s, its own process and every
simulation), from runs that shared the machine with other simulations at a
load of about 9 on 8 cores. The three corners and five samples took
37.6 CPU-minutes against the 20 of the architecture's budget table, and
the slow-cold row 4.5 more. About 55 to 60% of a run's simulation time is
the calibration's twelve or thirteen oscillator points (9 to 33 s each), and
the rest the lock run, the record run and the comparator deck. The
oscillator points now use KLU, which took one point from 21.95 to 18.83
CPU-seconds with its frequency unchanged to 2e-11. The bench as it stood
before the DAC rework took 5.3 CPU-minutes at tt on the same day and machine
(``signoff sim signoff/olovar.toml pump --corner tt --samples 0 -j 1`` on
commit ``67de038``), against 4.6 after it. The points of each band and group
now run in one ngspice session, and in the clean-clone run of b4c9733, with
one simulation a bench, the three corners, five samples and the slow-cold
row took 16.4 CPU-minutes, within the budget.

The calibration counts the kept band again in the chosen group and walks to
the pair that straddles the target, as the logic does, and takes the gain at lock from two points around the lock
voltage rather than from a parabola fitted from 0.5 to 1.3 V, which misses
the local slope by up to a third where the curve bends. At ff_cold it picks
band 3 in group 0 and locks at 0.848 V with 75.0 MHz/V, where the reference
spur is -56.0 dBc, inside its -45 dBc row but above the -60 dBc target. At
tt and ss_hot it is -59.1 and -63.2 dBc, and -58.7 dBc at worst over the
samples.

The buffer still falls short of the top taps, by less than before because
the nfet half's mirror loads are low-threshold. The record at 1.29 V
restores code 62 to 1.2845 V at ss_hot against 1.2918 V for an ideal string
(7.3 mV short, 16 mV for code 63 before) and code 54 to 1.2909 V at ff_cold
against 1.2958 V (4.9 mV short, 15 mV before). The shortfall moves the
record's thresholds with the restored taps, so the error stays within its
bound, but a vctrl held above the top code's real output cannot be restored
within the budget (vdac-top-headroom note).
