======================
Olovar loop bench
======================

1. Method
=========

The loop bench is the command ``python3 benches/corner.py loop``, run by
signoff at every corner with the corner's models and every leaf block's
netlist. It locks the loop at N = 30.5 + 2^-12 (3.050 GHz) and runs at most
two simulations at a time. Its runs are given in the following table, in the
order in which they are made.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Content
   * - calibration
     - ``loop_osc.sp``
     - bias, oscillator wrapper with its coil, cml2cmos, the idle pump and
       the loop filter, at one band, group and vctrl a run, with the pump's
       output held at vctrl
   * - static
     - ``loop_vload.sp``
     - the same blocks at the lock voltage: varactor load on vctrl at 1 MHz,
       and the pump's up, down and bleed currents into its output held at
       the lock voltage
   * - free run
     - ``loop_transistor.sp``
     - the whole transistor deck with the detector and pump held off,
       37 ns
   * - model parameters
     - ``model_pump.sp``, ``model_filter.sp``
     - the detector's reset overlap and the filter with its varactor load,
       measured as the model bench measures them, beside the free run
   * - settling
     - ``loop_settling.sp``
     - bias, detector, pump and filter on transistors, phase-domain
       oscillator and divider, co-simulated modulator, 900 reference cycles
   * - transistor
     - ``loop_transistor.sp``
     - every block on transistors, co-simulated modulator, ten reference
       cycles after the detector is enabled

Calibration simulates bands 0 and 15 at vctrl 0.85 V. Because the tank
capacitance grows by one step a code, 1/f^2 is close to linear in the band
code, and the two codes that bracket the target are simulated and the nearer
one kept. The gain of each group is measured from 0.7 and 1.1 V, and the
group nearest 80 MHz/V is taken. Groups 0 and 1 are measured, and each
further group only while the last gain is still below 80 MHz/V, because the
gain rises with every svar unit that a group switches onto vctrl, so no
higher group can lie nearer the target; all four are measured where the
measured gains do not rise. The bench prints the gains it measured. Five points from 0.5 to 1.3 V give a
quadratic f(vctrl), the phase-domain oscillator of the settling run, and the
lock voltage. Each point of the fit lasts 37 ns and is measured from 24 ns,
because the varactor bias nodes still move the frequency after start-up. A
point of the fit stops the bench when the two halves of its window differ by
more than 250 ppm. The band counts are read from 3 to 7 ns and the group
gains from 4 to 10 ns, as in the pump bench, because a band step is about 1%
and the group gains lie about 15% apart, while the unsettled bias moves a
point by a few hundred ppm. At tt the short windows read the group gains
3.5 to 4.5% above the 37 ns windows (79.7, 93.6, 107.2 and 120.6 MHz/V
against 76.2, 89.4, 102.6 and 115.6) and picked the same band and group,
and the bench took 16.7 CPU-minutes against 23.7 (``signoff sim
signoff/olovar.toml loop --corner tt``, alone on the machine).

The calibration runs and the transistor runs start alike: the tank sits at its operating point and a differential kick of 1 mA for
100 ps starts it, the pump is disabled and the filter floats from the set
vctrl, and the solver settings and the 6 ps step are the same. An unequal
start would leave the varactor gates' coupling capacitors charged off their
bias for microseconds. Each point's abscissa is the mean vctrl of its own
window. Each window's frequency has the trapezoidal rule's slowing,
w^2 sum(h^3) / (12 sum(h)) over the run's own time steps (about 1100 ppm at
6 ps), taken out, so the fit describes the circuit rather than the step.

The static run gives the lock offset, the delay of the divider after the
reference at which one up pulse a period carries the bleed's charge. It is
the bleed current times the reference period over the up current, measured
at the lock voltage in the same run.

The free run checks the phase-domain oscillator. The frequency of the buffer
clock from 24 ns to the end of the run (about 40 periods), with the
trapezoidal rule's slowing taken out as in the calibration runs, is compared
with f(vctrl) at the mean vctrl of the same window. The pump is disabled in this
run, because its bleed would pull vctrl down by about 2 mV/ns while the
varactor wells follow it through their isolation resistors, and the
frequency would then belong to a vctrl other than the one read. The bench
prints ``locked = 0`` and fails when the two differ by more than 0.1% or
when the two halves of the window differ by more than 250 ppm, which marks
an oscillator that has not settled. The free run also gives the time of the
divider's first edge, which places the reference of the transistor run.

The settling run starts at the vctrl at which f(vctrl) is 0.5% above the
lock frequency, with the divider 1.5 ns ahead of the lock offset, so a dead
loop drifts by 50 ps a cycle and cannot look settled. The start lies above
the lock voltage because that side stays inside the fitted range of 0.5 to
1.3 V for every lock voltage that calibration can give, and below 1.3 V,
where the up current still holds its value at 1.71 V. A fast oscillator
moves the divider further ahead, so the phase error grows before the loop
turns it, and its peak and the time of the peak are well defined.

The transistor run starts at the lock voltage with the reference placed 1.5 ns
plus the lock offset before the divider's first edge in the free run. Both
runs start from the same operating point, with the pump and the detector
off, so the divider's flip-flops settle alike and its first edges fall at
the same times. The pump is enabled 0.2 ns after the rising reference edge
half a period before the detector, as the sequencer releases them, and the
detector on the falling edge after it, because a detector enabled at time
zero can start with a flip-flop set and lock one cycle off. The bleed that
runs in that half period, and the tank's start-up, leave vctrl 25 to 45 mV
below the lock voltage at the first comparison.

The pump's output current in the transistor run is the sum of the currents
of the kit devices on the filter's input node: C2, the head resistors of R1
and R3, their parasitic capacitors and the estimated wire capacitors. ngspice
reads each current from the device itself, so no source is placed in the
netlist and the current includes the corner's own element values. The net
charge of a cycle is this current, bleed included, integrated over the
reference period centred on the cycle's reference edge. It is judged there
rather than on C1, which it reaches through R1 about three reference cycles
later.

The bias block's outputs are loaded by their consumers in every deck: the
pump on ib_cp, the oscillator core with its tail diode on ib_tail, and
cml2cmos on ib_cml. In the settling run the oscillator core and cml2cmos sit
at their operating point with the core's outputs tied, as the coil ties them
at DC. Every deck passes all four ratio words (n_int0, frac0, n_int1 and
frac1) to the co-simulated modulator.

2. Lock criteria
================

The loop is reported locked (``locked = 1``) only when both runs pass. The
criteria are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Criterion
   * - free run
     - the phase-domain oscillator within 0.1% of the transistor
       oscillator's settled free run at the same vctrl
   * - settling
     - over the last 300 reference cycles no cycle slips, the divider's
       phase stays within 0.8 ns of its mean (the modulator alone moves it by
       about 0.3 ns), the frequency error from the phase's slope is within
       50 ppm, which is finer than the lock detector's one count in 256
       cycles (130 ppm), and the mean phase lies within 0.5 ns of the lock
       offset from the static run
   * - transistor
     - each of the ten reference edges pairs with exactly one divider edge
       within half a period of it, at least nine divider cycles are counted
       and every count equals the modulus that the co-simulated modulator
       asked, and in every cycle whose error from the lock offset exceeds
       0.5 ns the net charge at the pump output has the error's sign and
       lies within a factor of two of the pump current times the error (at
       least one cycle must be judged)

The up current is used for a divider that lags and the down current for one
that leads. The settling figure ``settle_time_us`` is the time after the
first compared reference edge from which the 16-cycle mean of the phase
stays within 5% of the peak error of its final mean, and ``settle_peak_ns``
is that peak error, read on the 16-cycle mean.

3. Figures
==========

Figures of the settling run start with ``settle_``, those of the free and
transistor runs with ``tran_`` and those of the static run with
``static_``. A figure that is not a finite number is not printed and fails
the bench. The figures that decide the verdict are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tran_free_model_ppm
     - phase-domain oscillator against the free run, at the free run's vctrl
   * - tran_free_halves_ppm
     - second half of the free-run window against the first
   * - static_offset_ns
     - lock offset, bleed charge over the up current
   * - settle_offset_error_ns
     - settled mean phase less the lock offset
   * - settle_spread_ns, settle_ppm
     - phase spread and frequency error over the last 300 cycles
   * - tran_paired, tran_cycles, tran_count_errors
     - edge pairing, divider cycles counted, counts that differ from the
       modulus asked
   * - tran_cycles_judged, tran_wrong_charges
     - cycles whose charge is judged, and those outside the bound
   * - tran_charge_ratio_min, tran_charge_ratio_max
     - charge over the pump current times the error, over the judged cycles
   * - model_error_pct
     - worst of model_peak_pct, model_peak_time_pct, model_settle_time_pct
       and model_c1_pct

The model is stepped cycle by cycle from each run's own start, with the
fitted oscillator, the static run's pump currents, the measured overlap and
filter, and the modulator's sequence, which against the transistor run
starts where the run's own divider counts put it. Against the settling run
it gives the peak phase error, its time and the 5% settling time, each taken from the
final mean phase, and the peak and its time are read on the 16-cycle mean.
Against the transistor run it gives C1 at each of the ten reference edges,
and the error is the largest difference of the C1 step from the first edge
over the largest step of the run. The model's filter starts there from the
run's own voltages at the first reference edge: C1, the pump output and
vctrl, and for every well branch of the fitted varactor load the mean of the
main varactor's two wells.

4. Results
==========

The figures below come from ``signoff sim signoff/olovar.toml loop --corner
tt,ss_hot,ff_cold`` with three corners at once (schematic, no extraction),
after the tank start, the pump's release and the calibration at the
sequencer's DAC codes described above, and are given in the following table.
The table was recorded with commit 4c6cea2, and the clean-clone run of
``make check`` recorded with commit cb2d610 gave the same figures apart from
the wall times.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band, group
     - 5, 0
     - 3, 1
     - 3, 1
   * - lock voltage (V)
     - 0.956
     - 0.705
     - 0.924
   * - gain at lock, fit (MHz/V)
     - 66.3
     - 94.1
     - 70.5
   * - varactor load on vctrl at 1 MHz (pF)
     - 2.67
     - 1.64
     - 3.26
   * - up, down and bleed current (uA)
     - 98.2, 99.1, 10.48
     - 80.9, 81.6, 8.40
     - 119.5, 120.4, 12.97
   * - lock offset (ns)
     - 1.067
     - 1.038
     - 1.086
   * - fit against free run (ppm)
     - -424
     - +208
     - -583
   * - free-run window halves (ppm)
     - 74
     - -26
     - 97
   * - settling: start vctrl (V)
     - 1.193
     - 0.892
     - 1.117
   * - settling: mean phase less lock offset (ns)
     - -0.011
     - -0.064
     - 0.056
   * - settling: phase spread, last 300 cycles (ns)
     - 0.331
     - 0.350
     - 0.319
   * - settling: frequency error, last 300 cycles (ppm)
     - -8.7
     - -27.4
     - 18.1
   * - settling: peak error (ns) at (us)
     - -2.08 at 0.185
     - -1.95 at 0.135
     - -1.99 at 0.115
   * - settling: time to 5% (us)
     - 4.30
     - 5.25
     - 3.08
   * - transistor run: first phase (ns)
     - 2.44
     - 2.39
     - 2.48
   * - transistor run: cycles counted, count errors
     - 9, 0
     - 9, 0
     - 9, 0
   * - transistor run: cycles judged, charges outside
     - 10, 0
     - 10, 0
     - 10, 0
   * - transistor run: charge ratio
     - 0.78 to 0.87
     - 0.81 to 0.90
     - 0.78 to 0.84
   * - transistor run: C1 step over ten cycles (mV)
     - +4.17
     - +2.86
     - +6.33
   * - transistor run: supply power (mW)
     - 18.2
     - 14.9
     - 22.3
   * - model: peak, its time, 5% settling, C1 step (%)
     - 2.4, 5.4, 0.9, 16.2
     - 1.7, 7.4, 4.2, 8.9
     - 4.2, 0.0, 1.6, 18.8
   * - model_error_pct
     - 16.2
     - 8.9
     - 18.8
   * - locked
     - 1
     - 1
     - 1
   * - bench wall time (s)
     - 717
     - 630
     - 863

The fit against the free run read -424, +208 and -583 ppm at tt, ss_hot and
ff_cold in the clean-clone run of ``make check`` on commit d57e167
(schematic). ``signoff sim signoff/olovar.toml loop --corner tt --out
build/plots/loop -j 1`` on commit 67de038 (schematic, one simulation at a
time) gave every figure of the tt column again, -424 ppm included, apart
from the model's C1 step error and model_error_pct (both 29.3%) and the wall
time (3220 s on a loaded machine).

Every judged cycle of the transistor runs carries 0.78 to 0.90 of the static
pump current times its error, inside both bounds. The bleed that runs in
the half period before the detector is enabled, and the tank's start-up,
bring the first error to 2.4 to 2.5 ns, above the planned 1.5 ns, so every
corner checks the up current. The model's largest difference from the runs
is the step of C1 over the ten transistor cycles (8.9 to 18.8%), and the
margin to the 20% of model_agreement is smallest at ff_cold.

Those model figures took the transistor run's moduli one cycle off the
periods that its divider counted (failure note "Model stepped the
transistor run with its moduli a cycle off"). With the moduli aligned, the
C1 step differs by 29.3% at tt with the earlier divider cells and by 24.7%
with the reworked ones (``signoff sim signoff/olovar.toml loop --corner tt``
on each tree). In the clean-clone run of d57e167 the worst model errors are
29.3, 7.4 and 31.3% at tt, ss_hot and ff_cold, so model_agreement misses at
tt and ff_cold, and the table above no longer gives this tree's model
figures. The model steps the pump with
its static currents, while each judged transistor cycle carries 0.78 to 0.90
of them, and that shortfall is the likely cause; it is on the open list.

5. Cost
=======

The bench prints its wall time (``wall_s``) and its CPU time (``cpu_s``,
its own process and every ngspice run it waited for). It keeps at most two
simulations going at a time. The share of each run in the bench's time at
tt is given in the following table, from the run folders of ``make lock``
at commit 03dabff (schematic), on a machine shared with other
simulations (load average 7.6 to 9.5 on 8 cores). Each ngspice run is one
thread that waits on nothing, so its wall time is close to its CPU time. The
minutes are inflated by the load, which the shares should largely cancel:
the transistor run took 38.2 ms a step there against 11.9 to 14.3 ms in the
runs of section 4.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time (s)
     - Share of the bench's run time
   * - calibration (4 search, 4 gain, 2 recount and 5 fit points)
     - 533
     - 17%
   * - static run
     - 6
     - 0.2%
   * - free run, 37 ns
     - 326
     - 11%
   * - model parameters (pump and filter runs)
     - 68
     - 2%
   * - settling run, 900 cycles
     - 1141
     - 37%
   * - transistor run, about 115 ns (25,552 steps)
     - 996
     - 32%

The bench took 1786 s of wall time and 2535 s of CPU time in that run. The
calibration measures the gains of groups 0 and 1 alone at tt, four 10 ns
points fewer than before, which is 2.7% of the bench's run time, and every
figure at tt was unchanged (band 5, group 0, lock at 0.956 V, locked = 1,
model_error_pct 29.3, power 18.2 mW). The clean-clone run of d57e167 gave
the loop bench 16.7 CPU-minutes at tt, so about 16.2 are left. The settling
run, the transistor run and the free run alone hold 80% of that, about
13 CPU-minutes at tt, so the three corners stay over the 40 CPU-minutes of
the budget while those runs keep their definitions.

The settling run's co-simulated modulator and bridges make ngspice cut
trtol to 1 for the whole circuit, so the deck sets ``xtrtol=7``, ngspice's
default for analog circuits. The tt deck of be877f8 was run three ways, side
by side on an otherwise lightly loaded machine, with the figures of the
following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Steps
     - CPU (s)
     - Settled phase (ns)
     - Peak (ns at us)
     - 5% settling (us)
     - vctrl (V)
   * - trtol 1, 200 ps at most (before)
     - 168,582
     - 440
     - 1.0560
     - -2.094 at 0.185
     - 4.28
     - 0.9555
   * - trtol 1, 100 ps at most (reference)
     - 198,729
     - 476
     - 1.0555
     - -2.103 at 0.185
     - 4.27
     - 0.9551
   * - trtol 7, 200 ps at most (now)
     - 83,604
     - 247
     - 1.0489
     - -2.100 at 0.205
     - 4.43
     - 0.9537

A run with trtol 3 gave 1.0663 ns, -2.122 ns, 4.24 us and 0.9589 V, and one
with trtol 7 and steps of at most 100 ps gave 1.0372 ns, -2.069 ns at
0.185 us, 4.53 us and 0.9556 V (297 CPU-s). Neither lies nearer the
reference than trtol 7 at 200 ps, so the spread between these runs, a few
percent in the settling time and two reference cycles in the time of the
peak, is the trajectory's own (the modulator's excursion is 0.33 ns) rather
than a truncation error that falls with trtol. In the bench at tt the
model's error on the time of the peak moved from 5.4 to 14.6%, on the
settling time from 0.5 to 3.8%, and on the peak from 2.9 to 3.1%, while the
worst, the C1 step, stayed 31.98%. The lock verdict was
the same in all four. The transistor run steps at most 6 ps, and there
trtol 7 moved the C1 step over the ten cycles by 0.85% and the phases by up
to 22 ps for 18% less CPU time. It first kept trtol 1, but with the TSPC
cells and the buffer of the divider rework its transistor and free runs
took 35 to 60% more CPU time, so it now sets ``xtrtol=7`` as the settling
and divider decks do. The step then still stays at or below 6 ps, 54 a
period at 3.05 GHz, above the 50 a cycle that frequency needs. The deck
also saves only the vectors that it writes in place of every node, which
gave the same output file byte for byte in a 20 ns piece of the tt run and
took 9% off its CPU time; with trtol 7 the piece took 21.5% less again
(69.8 and 54.8 CPU-s against 76.9, ``ngspice -b`` on copies of the
tran_late deck cut to 20 ns).

Under ``make check`` each bench keeps one simulation going (``OLOVAR_JOBS``
set to 1 by the Makefile), so that signoff's one bench a core never runs more
simulations than there are cores. With two a bench the transistor run took
38.2 ms a step in the run of 03dabff against 11.9 to 14.3 ms in the runs of
section 4.
