======================
Olovar noise bench
======================

1. Design
=========

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the phase-domain model builds the loop's random noise from
measured sensitivities and device noise. ``benches/noise_bench.py`` makes
those measurements at one corner, band, group and vctrl. The oscillator's
impulse sensitivity function (ISF) comes from charge kicks in a transient,
and the noise of its devices from ``.noise`` at bias points taken from the
cycle. The pump and the filter are measured by ``.noise`` in their steady
states. Every figure in this document is an estimate from simulated
sensitivities and device noise. None is a simulated phase noise or jitter.

The functions that the model calls are given in the following table. All
values are SI and every spectrum is one-sided.

.. list-table::
   :header-rows: 1

   * - Function
     - Decks
     - Result
   * - ``oscillator_isf(corner, band, group, vctrl)``
     - ``noise_isf.sp`` with ``noise_rig.sp``
     - ``Isf``: phase (rad), gamma, q_max (C), f0 (Hz), amplitude (V,
       differential peak)
   * - ``oscillator_noise(corner, band, group, vctrl, phase)``
     - ``noise_osc.sp``
     - ``DeviceNoise``: phase, white (A^2/Hz), flicker (A^2), so that
       S(f) = flicker/f + white for the differential current across the tank
   * - ``pump_noise(corner, vctrl)``
     - ``noise_pump.sp``
     - ``PumpNoise``: f, on and idle output current densities (A^2/Hz)
   * - ``filter_noise(corner, band, group, vctrl)``
     - ``noise_wells.sp``, ``noise_filter.sp``
     - ``FilterNoise``: f, equivalent noise voltage at vctrl (V^2/Hz)

Phase 0 is the rising zero crossing of outp - outn, and a positive gamma
means that charge pushed into outp and drawn from outn advances the phase,
so delta_phi = gamma * delta_q / q_max. The divider and the PFD are not
modelled as noise sources. Their noise acts on edge times, which ``.noise``
at a fixed bias point does not give, and no bench here estimates it.

2. Impulse sensitivity
======================

Each oscillator run uses one rig (``noise_rig.sp``): the bias block, the
oscillator wrapper with its coil, cml2cmos with 50 fF of clock load, and the
pump and filter. The pump is disabled, so its sources are parked, its output
switch and bleed are off, and C1 holds vctrl from its initial condition.
Every bias output feeds its own consumer.

A free run of the rig alone for 4.5 ns at a 1.6 ps step gives the period
from its last three cycles. The kick run then holds two copies of the rig in
one transient at the same step (200 steps a cycle or more below 3.1 GHz,
trapezoidal rule). The kicked copy gets 20 kicks of 5 fC (1 ps ramps, 2 ps
flat) across its tank, stepping through the cycle by a twentieth, four
cycles apart, and then three kicks of 10 fC a sixth of a cycle apart. The
copies share every time step, so the step error of the crossing times
cancels in their difference.

The kicked copy's lead over the reference, 2 pi (t_ref - t_kick) / T at each
zero crossing of outp - outn, is averaged over each cycle. After a kick the
swing recovers geometrically and drags the phase with it, which is the
oscillator's AM-to-PM conversion. The final lead after each kick is
therefore extrapolated from the last three cycle means before the next kick,
with a decay ratio shared by all kicks, and the kick's shift is the change of
the final lead. The run fails if that ratio exceeds 0.8 a cycle. The phase of
each kick is measured from the reference copy's last rising crossing before
it, and the mean over the cycle weighs each sample by half the gaps to its
neighbours, because the oscillator's slow drift spreads the kicks slightly
unevenly.

Gamma is the shift times q_max over the kick's charge. q_max is the
differential tank capacitance times the reference copy's differential peak,
with the capacitance taken as the one that resonates at f0 with the coil of
the wrapper (1.0 nH and its series resistance). The two double kicks whose
single-kick shift, interpolated at their phase, is largest must each move
the phase by twice that shift within 10%, or the run fails.

3. Device noise
===============

The held-tank deck (``noise_osc.sp``) contains the same blocks and
capacitances as the rig less the coil, whose DC path would short a held
tank. For each kick phase, outp and outn are held at the reference copy's
voltages there (the mean over the three cycles before the first kick) by DC
sources behind 1 MH inductors, which are open at every noise frequency, and
C1 is held in the same way. ``.noise`` of v(outp,outn), referred to a unit
current source from outn to outp, gives the differential noise current
across the tank as its input-referred density. Where no kick run of the
same point was made in the same process, a free run of its own at 50 steps
a cycle gives the tank voltages. ``.noise`` runs on the default
solver from 10 kHz to 10 GHz with two points a decade, and every density must
be finite and positive.

White is the density at the carrier, interpolated on log scales, because
white noise reaches the phase from around the carrier and its harmonics. It
must not rise by more than three times half a decade below the carrier. With
the low-threshold core the density still falls from 0.1 to 1 GHz and levels
off only from 1 to 10 GHz (about 7e-22 A^2/Hz at the carrier at tt), so the
earlier floor taken at 0.3 and 1 GHz no longer held. To it is added the
coil's loss as a parallel current, 4kT R / (R^2 + (2 pi f0 L)^2). Flicker is
the geometric mean of (S - white) f over the frequencies where S is at least
twice white. The low-frequency density is not flicker alone: the bias
chain's noise, multiplied by the tail mirror, passes the tail's RC filter
(0.3 MHz), so it falls as about f^-0.8 below 100 kHz and as f^-2 from 0.3 to
3 MHz. The fitted curve stays within the factor given as flicker misfit in
section 6, high near 1 MHz and low near 100 kHz.

4. Pump and filter
==================

The pump deck (``noise_pump.sp``) holds the pump's output at vctrl behind an
inductor and refers ``.noise`` to a unit current into the output, so the
result is the pump's short-circuit output current noise. The bias block
feeds the pump, the oscillator and cml2cmos. The spectra run from 1 kHz to
1 GHz with five points a decade in two states: on, with the up source
steered to the output, the down source parked and the bleed on, and idle,
with both sources parked on the dump node and the bleed on.

The filter noise is the noise voltage at vctrl as the oscillator sees it.
The filter deck (``noise_filter.sp``) is the rig with C1 held at the lock
voltage behind an inductor and the pump disabled, so the filter's input is
open. The varactor wells hang on vctrl behind their own isolation
resistors, whose noise reaches each well alone. The read-out is therefore the
sum of the tuning wells' voltages, each weighed by its share of the
oscillator's gain, and draws no current. The noise at the vctrl node itself
is kept beside it.

The shares come from one transient of copies of the rig at 50 steps a cycle
(``noise_wells.sp``), measured from 3 to 5 ns: as they are, with 1 uA into
the core's wells, with 1 uA into the tuning switched units' wells (group 1
and up), and with vctrl 20 mV higher. Each share is the frequency step per
volt of its own wells, normalised to the sum, so noise on vctrl itself comes
through at full weight. The wells sit below vctrl, because the varactors rectify the tank
swing, and the frequency step of the vctrl copy must agree within 20% with
the one that its wells' moves predict.

5. Phase noise estimate
=======================

The free-running phase noise at an offset df follows the ISF method, with
each source taken as a noise amplitude that follows the bias point round
the cycle (angle brackets are the weighted cycle mean)::

    L(df) = [ <gamma^2 white> + <gamma sqrt(flicker)>^2 / df ] / (2 q_max^2 (2 pi df)^2)

The flicker term assumes that the low-frequency noise at every phase has the
same sign. Tail noise whose differential part turns over with the half cycle
is not told apart by a density, so that term is an estimate of its size
only.

6. Results
==========

The figures at tt are given in the following table. They come from
``python3 benches/noise_bench.py --band 5 --group 0 --vctrl 0.956`` on commit
67de038 (schematic), at the lock point that ``signoff sim signoff/olovar.toml
loop --corner tt`` gave on the same commit, with that run's header, netlist
and ngspice start-up file. The spectra are read at 10 kHz and 1 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - lock point: band, group, vctrl (V)
     - 5, 0, 0.956
   * - f0 (GHz)
     - 3.0493
   * - differential peak (V)
     - 1.067
   * - q_max (pC)
     - 2.88
   * - gamma_rms
     - 1.343
   * - gamma_dc
     - -0.014
   * - largest gamma
     - 1.91
   * - double kicks, times the single shift
     - 2.03, 1.97
   * - white, cycle mean, coil included (A^2/Hz)
     - 7.32e-22
   * - flicker, cycle mean (A^2)
     - 2.89e-13
   * - flicker misfit, worst factor
     - 3.8
   * - phase noise at 1 MHz, white part (dBc/Hz)
     - -116.7
   * - phase noise at 1 MHz, flicker part (dBc/Hz)
     - -128.1
   * - phase noise at 1 MHz, free running (dBc/Hz)
     - -116.4
   * - pump on, 10 kHz and 1 MHz (A^2/Hz)
     - 1.60e-20, 7.77e-22
   * - pump idle, 10 kHz and 1 MHz (A^2/Hz)
     - 3.41e-22, 2.27e-23
   * - filter, equivalent at vctrl, 10 kHz and 1 MHz (V^2/Hz)
     - 6.07e-16, 3.75e-16
   * - vctrl node alone, 10 kHz and 1 MHz (V^2/Hz)
     - 3.57e-16, 2.39e-16
   * - core wells' share of the gain
     - 1
   * - wall time: ISF, device, pump, filter (s)
     - 399, 17.2, 2.5, 34.1

The model bench makes the same measurements at its own noise point at every
corner and prints the free-running estimate at 1 MHz as ``pn_1mhz_dbc``. In
the clean-clone run of ``make check`` on commit d57e167 it gave -116.7, -116.7
and -117.0 dBc/Hz at tt, ss_hot and ff_cold (model, estimate), 2.7 dB or more
below the specification's stretch row for phase noise (-114 dBc/Hz). That row
is judged by the model bench, not here. The white part sets the estimate,
and the impulse sensitivity's rms of 1.34 lies well above that of an ideal
oscillator (about 0.71), a case that the design review takes up (design
review findings, DR-45). The wall times were taken on a shared machine with
other simulations running.

7. Limits
=========

The pump's output noise below a few megahertz is set by the bias block's
mirror. At tt, with up steered to the output, about three quarters of it from
100 kHz to 1 MHz comes from the mirror diode and the 1x copy that feeds
ib_cp, whose current the pump multiplies by five.

Gamma_dc is the small mean of large positive and negative shifts (0.014
against a peak of 1.91 at tt), so its relative error is far larger than
that of gamma_rms. The flicker term of section 5 uses the weighted mean of
gamma times the root of flicker rather than gamma_dc alone.

Every deck gives the MIM bank's switch nodes a starting guess from the band
code, because at ff_cold the operating point otherwise converges only by
source stepping. The guess does not change the operating point.

The kick run's vctrl sags by a few millivolts as C1 supplies the wells'
rectified current through R1 and R3. The sag is common to both copies and
moves the frequency by well under 0.1%.
