=====================
Olovar loop model
=====================

1. Design
=========

The loop model is the Python package in ``model/``. It is a phase-domain
description of the charge-pump loop whose every parameter is measured at the
corner being judged, in the same run, by the model bench
(``python3 benches/corner.py model``, bench ``model`` of the sign-off
configuration). Nothing is typed in from an earlier run. All quantities are
SI, and Kvco is in Hz/V.

The files of the package are listed in the following table.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``loop.py``
     - filter transimpedance Z(s), open and closed loop, bandwidth, peaking,
       fit of the varactor load
   * - ``calibration.py``
     - band search, bracketing bands and group select by counted frequency,
       lock voltage of a ratio
   * - ``stepping.py``
     - the loop stepped one reference cycle at a time, with the filter
       advanced exactly over each interval of constant pump current
   * - ``spurs.py``
     - fractional spurs from the stepped loop
   * - ``relock.py``
     - settling from a given state, and relock from standby codes
   * - ``noise.py``
     - output phase noise by source and integrated jitter

2. Equations
============

2.1 Filter and loop gain
------------------------

The filter is C2 at the pump output (node in), R1 and C1 in series from in
to ground, and R3 from in to vctrl, with C3 at vctrl. The varactor wells load
vctrl through their isolation resistors. Their admittance, measured by an AC
run of the oscillator seen from vctrl at the lock band, group and voltage, is
fitted from 10 kHz to 30 MHz by a direct capacitance and three series R-C
branches. The wells' resistors are distributed along poly chains, so the fit
is judged on the transimpedance that it gives, which must stay within 3% of
the transimpedance with the measured admittance itself. Z(s) is solved from
the nodal equations (G + sC) v = e_in.

The loop gains are

.. code-block:: text

   L(s) = Icp Z(s) Kvco / (N s)
   H(s) = N L(s) / (1 + L(s))        reference phase to output phase

Icp is the mean of the up and down currents at the lock voltage. The
bandwidth is the -3 dB frequency of H/N, and the peaking is the largest gain
of H/N in dB.

2.2 Calibration
---------------

The calibration follows the logic. A binary search from band 8 at vctrl
0.85 V counts divider edges for 256 reference cycles a step and ends on the
slowest band that still runs fast. The two bracketing bands are counted for
2048 cycles and the one with the smaller error is kept, the lower code on a
tie. The gain of each group is taken from two 4096-cycle counts at 0.7 and
1.1 V, and the group nearest 80 MHz/V is chosen. The kept band is counted
again in that group, then its neighbours one at a time towards the target
until two counts straddle it, and the smaller error of the last two is kept,
because a group also moves the frequency at the preset. Each group switches one more svar unit onto
vctrl, so the gain rises with the group, and no group above the first whose
gain reaches 80 MHz/V can lie nearer the target. The model therefore counts
groups 0 and 1, and each further group only while the last gain is still
below the target, which picks the group that the logic picks from all four.
Where the counted gains do not rise, all four groups are counted. The lock voltage of a ratio is the root of the
chosen curve inside 0.4 to 1.3 V. The curve is a cubic through six points
(0.5, 0.7, 0.85, 0.9, 1.1 and 1.3 V), because the tuning curves bend too much
for a quadratic. At tt a quadratic read the least gain at lock as 63 MHz/V,
against 71 MHz/V from the cubic, whose worst residual is 0.8 MHz. The
bandwidth and peaking rows take every ratio from 29.2 to 30.6 in steps of
0.01, each at its own band, group, lock voltage and gain.

2.3 Stepped loop
----------------

The filter is written in modal form, so that a constant current over any
interval advances it exactly and the integral of vctrl over the interval is
known in closed form. The oscillator phase integrates f(vctrl), linear about
the lock voltage with the remainder of the polynomial integrated by
four-point Gauss-Legendre quadrature. Each reference cycle has up to four
intervals: the bleed alone, one source with the bleed, both sources for the
detector's reset overlap after the later edge, and the bleed again. The
divider edge is found by Newton's method on the oscillator phase reaching the
cycle's modulus, which comes from the modulator's own sequence
(``model/mash.py``).

2.4 Noise
---------

Every spectrum is the one-sided phase noise at the output, and L(f) is half
of it. The sources and their paths to the output are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Source
     - Input
     - Path to the output phase
   * - oscillator
     - L(f) = [mean(G^2 i_w^2) + mean(G i_f)^2 / f] / (2 q_max^2 (2 pi f)^2),
       with G the ISF from charge kicks and i_w^2, i_f^2 the white and
       flicker tank noise from .noise at the same phases of the cycle
     - 2 L(f) |1 / (1 + L)|^2
   * - filter and well resistors
     - noise voltage at vctrl from .noise, pump output open
     - (Kvco / f)^2 |1 / (1 + L)|^2
   * - pump
     - output current noise from .noise with the bleed alone (idle) and with
       a source steered to the output (on); each source's own noise is
       gated by its on-time at the lock offset and folded over the
       reference harmonics, sum |W_k|^2 S(f - k fref)
     - (2 pi / Icp)^2 |H|^2
   * - reference
     - -150 dBc/Hz
     - 2 x 10^-15 |H|^2
   * - modulator
     - 2 (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^2, second-order MASH
     - |H / N|^2

The DC value of the ISF sets the flicker term, so its 1/f^3 corner falls
where the two terms are equal. The divider and the detector are not modelled
as noise sources, and the bench says so. Jitter is the square root of the
integral from 10 kHz to 50 MHz over 2 pi times the output frequency, at
N = 30.5 + 2^-12. Every noise figure is an estimate from impulse sensitivity
and .noise, because ngspice has no periodic noise analysis.

2.5 Fractional spurs
--------------------

The stepped loop runs every fraction from 0.01 to 0.10 in steps of 0.0025 and
from 0.10 to 0.99 in steps of 0.01 as one batch, 512 cycles to settle and
8192 recorded. The integer part is 30, or 29 where 30 would leave the range.
Each fraction uses its own calibrated band, lock voltage and gain, and the
pump's measured up, down and bleed currents at that voltage. The output
phase at every reference edge, against an ideal clock at the average ratio,
is windowed (four-term Blackman-Harris). A small sinusoidal phase modulation
of peak A reads 20 log10(A / 2) dBc. A bin is a tone when it stands 12 dB over
the median of its neighbours and both halves of the record show it within
3 dB. Where no tone stands out, the largest bin is reported, which bounds any
tone.

2.6 Relock
----------

Standby exit is stepped from the preset. The preset switches restore C1 and
the pump output node to the lock voltage plus the restore error, and vctrl
and the wells start where the disabled pump's leakage left them after the
standby. The divider restarts at the lock offset plus the restart phase. The
cases are a restore error of +15 and -15 mV, a restart phase of +0.3 and
-0.3 ns, and standby of 10 us, 1 ms and 100 ms. A run from lock with the same
modulus sequence is subtracted, and relock_us is the time after which the
output stays within 10 ppm in frequency and 20 ps in phase of its final
values, worst over the cases.

``relock.settle`` steps the same loop from a given vctrl and phase error with
a given f(vctrl) polynomial, pump currents, bleed, overlap, filter and modulus
sequence, and returns the divider-minus-reference phase and the C1 and vctrl
voltages at each reference edge. The loop bench compares it with its own
transistor settling run.

3. Parameters
=============

The model bench measures the blocks at the corner before it runs the model.
Its runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - Measured
   * - oscillator points
     - ``benches/model_osc.sp``
     - frequency over the last 3 ns of 6 ns runs, both halves of which must
       agree within 0.1%, at the points that calibration visits and five
       points of each chosen group
   * - pump
     - ``benches/model_pump.sp``
     - up, down and bleed currents from 0.4 to 1.3 V, disabled leakage, and
       the detector's reset overlap with the divider 1 ns after the reference,
       from the three pulses after 20 ns of a 45 ns run at steps of at most
       20 ps
   * - filter and load
     - ``benches/model_filter.sp``
     - R1, C1, C2, R3 and C3 from the filter's admittance matrix at 100 kHz,
       and the oscillator's admittance at vctrl from 10 kHz to 300 MHz
   * - noise
     - ``benches/noise_bench.py``
     - ISF from charge kicks, tank noise at the cycle's bias points, pump
       and filter noise from .noise

The bench keeps two ngspice runs going at a time. The noise point
(N = 30.5 + 2^-12) is calibrated first, so that its noise runs overlap the
oscillator points of the other ratios. The first three steps of every band
search land on even band codes, so the seven even codes from 2 to 14 at the
search preset are simulated before any search. The odd codes, the bracketing
bands, the group gains and the curves follow in rounds, each round holding
the points that the ratios still lack, and a point is simulated once for
every ratio that visits it. With the group select of section 2.2 and this
start the bench simulates 70 oscillator points at tt in place of 102, and
every figure it prints is unchanged (section 5).

3.1 Mismatch samples
--------------------

Under a mismatch sample (``SIGNOFF_SEED`` set) every kit device draws its
own mismatch in each ngspice run, and the bench prints the fractional spur
alone. The inputs of that figure, and how a sample obtains each, are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Input
     - Moved by mismatch through
     - In a sample
   * - pump up, down and bleed currents from 0.4 to 1.3 V
     - the pump's mirrors and the bias
     - measured (pump run)
   * - detector reset overlap
     - the detector's flip-flops and delay stage
     - measured (pump run)
   * - band, group, lock voltage and gain of each spur ratio
     - the oscillator's transistors, varactors, MIM capacitors and bias
       string
     - calibrated on the sample's own oscillator points
   * - filter and varactor load
     - the kit resistors and capacitors and the varactors, slightly
     - measured at the noise point's band and group

Mismatch moves the oscillator by up to about 40% of a band step. At tt
the points of sample 1 lie 4198 ppm below the nominal run's at the same
codes (150 ppm spread over 71 common points), and those of sample 2 lie
163 ppm below (12 ppm spread over 71), so sample 1 locks the spur ratios in
bands 3 to 8 where the nominal run uses 4 to 8, and its lock voltage at the
noise point is 0.902 V against 0.740 V. A sample therefore calibrates the
spur ratios (29.61 to 30.60) and the noise ratio on points of its own, with
the decks, windows and steps of the nominal run. It leaves out what no row
reads from a sample: the noise, relock, bandwidth and peaking work, the
ratios outside the spur set, and the filters of every band and group but
the noise point's, which is the one filter that the spur stepping uses.

The figures of the first two samples before and after these changes are
given in the following table (``signoff sim signoff/olovar.toml model
--corner tt --samples 2 -j 1`` at commit 67de038, and the same command with
``--samples 5`` at commit 03dabff, schematic).

.. list-table::
   :header-rows: 1

   * - Sample
     - Oscillator points, before and after
     - frac_spur_dbc before (at ratio)
     - frac_spur_dbc after (at ratio)
   * - 1
     - 82, 52
     - -40.84 (30.30)
     - -40.84 (30.30)
   * - 2
     - 71, 46
     - -40.93 (30.10)
     - -40.93 (30.10)

Each sample gives the same figure to the last printed digit
(-40.8401 and -40.9337 dBc), with the same bands, lock voltages, pump
currents and overlap. A sample draws the same mismatch as before, because
signoff gives every run of a sample the same seed and the decks place their
devices as before, and it picks the same band and group for every ratio,
because no group above the first whose gain reaches 80 MHz/V is ever nearer
the target. The filters it no longer measures are ones that its spur
stepping never used. The three further samples of the same run gave
-40.79 dBc (sample 3), -40.98 dBc (sample 4) and -41.30 dBc (sample 5).

4. Results
==========

The figures below come from ``signoff sim signoff/olovar.toml model --corner
tt,ss_hot,ff_cold --samples 0`` (schematic, no extraction), after the
calibration's presets moved to the sequencer's DAC codes, and are given in
the following table. The first runs stopped in the oscillator's device-noise step, whose
spectrum had no white floor below 1 GHz; the white density is now read at the
carrier (failure note on the white floor), and the noise figures are from the
runs after that change. Every noise figure is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - bands that lock a ratio from 29.2 to 30.6
     - 4 to 10
     - 3 to 8
     - 2 to 9
     -
   * - gain at lock over those ratios (MHz/V)
     - 71 to 91
     - 69 to 107
     - 62 to 93
     -
   * - pump current at N = 30.5 + 2^-12 (uA)
     - 98.7
     - 81.3
     - 119.9
     -
   * - up/down mismatch there (%)
     - -0.78
     - -0.86
     - -0.65
     -
   * - detector reset overlap (ps)
     - 280
     - 396
     - 200
     -
   * - R1, C1 (kOhm, pF)
     - 15.86, 120.1
     - 18.44, 134.6
     - 13.64, 106.4
     -
   * - C2, R3, C3 (pF, kOhm, pF)
     - 1.01, 7.93, 2.01
     - 1.13, 9.22, 2.26
     - 0.89, 6.82, 1.78
     -
   * - bandwidth, least (MHz)
     - 0.779
     - 0.722
     - 0.718
     - at least 0.7
   * - bandwidth, greatest (MHz)
     - 0.980
     - 1.034
     - 1.012
     - at most 1.4
   * - peaking (dB)
     - 1.26
     - 1.17
     - 1.56
     - at most 2.0
   * - worst fractional spur (dBc)
     - -41.1
     - -39.9
     - -38.8
     - at most -38
   * - relock (us)
     - 4.10
     - 4.73
     - 3.43
     - at most 5.0
   * - jitter (ps), estimate
     - 1.20
     - 1.31
     - 1.40
     - at most 2.0 (stretch 1.5)
   * - oscillator phase noise at 1 MHz (dBc/Hz), estimate
     - -116.7
     - -116.7
     - -117.0
     - stretch, at most -114

The least bandwidth meets 0.7 MHz at every corner since the calibration
presets vctrl at the sequencer's DAC codes, whose voltages follow vdd as the
tuning curves' linear parts do. The margin at ff_cold is 2.5%, because the
gain at the lock voltage still spreads far more than the 80 MHz/V within 10%
that the group select aims at. The attempts before that change are given in
the failure note on the low bandwidth. The bandwidth and peaking rows take
the oscillator's gain as a constant at the lock voltage and the pump's
static currents. The third round of the design review (design review
findings, section 4) replayed the model with the tuning transfer and the
pump's charge per pulse measured as the loop sees them, and found the least
bandwidth at ff_cold under 0.7 MHz and the peaking over 2 dB.

The fractional spur is set by the modulator itself. The output phase of a
MASH 1-1 with a one-LSB dither, filtered by the loop, carries slowly wandering
lines 40 to 45 dB above its median floor over an 82 us record, and both halves
of the record show them. The worst reading falls at a fraction of 0.10 at tt,
0.90 at ss_hot and 0.30 at ff_cold. The pump never crosses the dead zone,
because the bleed holds the divider about 1 ns after the reference.

With the pump's output mirror at half width (the planted fault, on a copy of
the tree), the pump gives 49.5, 40.7 and 60.1 uA and the least bandwidth
falls to 0.422, 0.386 and 0.396 MHz at tt, ss_hot and ff_cold, so the fault
fails bandwidth_low (the sign-off's fault check in the clean-clone run of
``make check``). The clean-clone run of ``make check`` on commit d57e167 gave
the same bandwidth, peaking, spur, relock, jitter and phase-noise figures as
the table above.

The sign-off's fault check now judges the fault on bandwidth_low_tt, a row of
the project's own with the figure of bandwidth_low at tt alone, so that its
rerun is one model bench. On a clean tree the row repeats bandwidth_low at tt
and costs no run of its own. On a copy of the tree at commit b18edeb with the
patch applied (``signoff sim signoff/olovar.toml model --corner tt --samples
0 -j 1``, schematic), the pump gave 49.5 uA and the least bandwidth fell to
0.422 MHz, so bandwidth_low_tt missed, as did bandwidth_low and relock
(5.33 us). The run of this revision at tt gave every figure of the table
above unchanged at every corner (section 5).

5. Cost
=======

The bench prints its wall time (``wall_s``) and its CPU time (``cpu_s``, its
own process and every ngspice run it waited for), and keeps two ngspice runs
going at a time. Its cost is set by the oscillator points (one 6 ns run at
6.5 ps each), the charge-kick run of the noise bench and, in Python, the
stepped loop of the spurs and relock. The CPU time of the runs of this
revision is given in the following table (``signoff sim signoff/olovar.toml model --corner tt --samples 5 -j 1``
and ``--corner ss_hot,ff_cold --samples 0``, both at commit 03dabff, schematic). The
machine was shared with other simulations (load average 4 to 9.5 on
8 cores), which inflates every CPU figure: the loop bench's transistor run
took 38.2 ms a step in the same hour against 11.9 to 14.3 ms on a quieter
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Oscillator points
     - Wall time (s)
     - CPU time (s)
   * - tt
     - 70
     - 476
     - 885
   * - ss_hot
     - 65
     - 537
     - 975
   * - ff_cold
     - 87
     - 870
     - 1612
   * - tt, samples 1 to 5
     - 52, 46, 52, 46, 46
     - 210, 168, 173, 160, 158
     - 379, 293, 316, 277, 272
   * - all
     -
     - 2752
     - 5009

The eight runs took 5009 CPU-seconds (83.5 CPU-minutes) on the shared
machine, against a budget of 30 CPU-minutes. The loop bench took 2.6 times
its clean-clone CPU time at tt in the same hour (42.3 CPU-minutes against
16.7 less the 2.7% of its work removed), and scaled by that ratio the model
bench comes to about 32 CPU-minutes. Scaled instead from the clean-clone
figure of 8.0 CPU-minutes at tt by the points removed (about 2.1 CPU-seconds
a point), it comes to about 33. Both are estimates, and both leave the bench
about 10% over its budget. The planted pump-mirror fault reruns one nominal
run at tt, which took 1042 CPU-seconds in the same hour, about 7
CPU-minutes on either scale.

Before these changes the bench simulated 102 oscillator points at tt and 82
and 71 in the first two samples (commit 67de038, same command with
``--samples 2``), and the clean-clone run of d57e167 gave it 8.0
CPU-minutes at tt without samples. The shortened group select and the
even-code start take about 31% of the points out of the nominal run and
37% (sample 1) and 35% (sample 2) out of a sample, and a sample measures one filter in
place of five or six.

Each ngspice run now leaves its own CPU time in ``cpu_s.txt`` beside its
log. At tt (``signoff sim signoff/olovar.toml model --corner tt --samples
0`` at commit be877f8, schematic, on a machine shared with other runs) the
oscillator points took about 160 CPU-seconds (2.1 s a point, of which the
6 ns transient is about 2 s), the charge-kick run 132, the pump run 21, the
well run 17 and the Python model about 28 of the bench's 396. The point
runs and the charge-kick run take three Newton iterations a step with no
rejected step, and a looser tolerance or device bypass saved nothing, so
their cost is the devices' evaluation at the steps that the tool notes ask
for.

The static sweeps of the pump run once needed gmin stepping at every
point, because the disabled pump left the filter floating at DC. C1 is now
held at 0.85 V through 1 MOhm for the sweeps and the leakage point, and
the hold is opened (1e15 Ohm) before the transient. The transient runs
45 ns at steps of at most 20 ps in place of 62 ns at 10 ps. Its four reset
pulses after 20 ns agreed within 1 fs, so three suffice. The pump run then
took 11 CPU-seconds in place of 21, with the same currents and leakage, and
an overlap of 279.54 ps in place of 279.58. The transient decks keep only
the vectors that they write, which halves the charge-kick run's memory
(525 MB in place of 1095 MB), and the spur search takes the median floor of
every clear peak at once (1.0 s in place of 3.0 s for the 126 spectra of a
run, with the same tones).

The figures of this revision against the run before it are given in the
following table (``signoff sim signoff/olovar.toml model --corner tt
--samples 2 -j 1``, schematic, against the run of commit be877f8 at tt and
its samples 1 and 2).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - bw_min_mhz, bw_max_mhz
     - 0.778846, 0.980357
     - 0.778846, 0.980357
   * - peaking_db
     - 1.26004
     - 1.26004
   * - frac_spur_dbc (tt, sample 1, sample 2)
     - -41.0848, -40.8401, -40.9337
     - -41.0848, -40.8401, -40.9337
   * - jitter_ps
     - 1.19644
     - 1.19643
   * - relock_us
     - 4.1
     - 4.1
   * - pn_1mhz_dbc
     - -116.728
     - -116.728
