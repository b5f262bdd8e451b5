======================
Olovar loop bench
======================

1. Method
=========

The loop bench is the command ``python3 benches/corner.py loop``, run by
signoff at every corner with the corner's models and every leaf block's
netlist. It locks the loop at N = 30.5 + 2^-12 (3.050 GHz) in five steps.

1. Calibration. The oscillator (bias, oscillator wrapper with its coil, and
   cml2cmos as its load) is simulated on transistors at vctrl 0.85 V in bands
   0 and 15. Because the tank capacitance grows by one step a code, 1/f^2 is
   close to linear in the band code, and the two codes that bracket the
   target are simulated and the nearer one kept. The gain of each group is
   measured from 0.7 and 1.1 V, and the group nearest 80 MHz/V is taken.
   Five points from 0.5 to 1.3 V give a quadratic f(vctrl) and the lock
   voltage.
2. Load. An AC run of the oscillator at the lock voltage gives the
   capacitance that the varactors put on vctrl at 1 MHz.
3. Free run. The whole transistor deck runs with the detector held off, to
   find where the divider's first edge falls after start-up.
4. Settling run. The bias, detector, pump and filter are transistors and the
   modulator is the co-simulated RTL. The oscillator and divider are a
   phase-domain model fitted in step 1, loaded on vctrl by the capacitance of
   step 2, which emits the divided clock through a kit buffer. The run starts
   at the lock voltage with the divider 1.5 ns later than the lock phase and
   lasts 700 reference cycles.
5. Transistor run. Every block is transistors and the modulator is
   co-simulated, from the lock voltage, with the reference placed so that the
   divider lags the lock phase by 1.5 ns, for ten reference cycles after the
   detector is enabled on a falling reference edge.

The detector is enabled on a falling reference edge in both runs, as the
sequencer does, because a detector enabled at time zero can start with a
flip-flop set and lock one cycle off.

2. Lock criteria
================

The loop is reported locked (``locked = 1``) only when both runs pass. The
criteria are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Criterion
   * - settling
     - over the last 300 reference cycles no cycle slips, the divider's
       phase stays within 0.8 ns of its mean (the modulator alone moves it by
       about 0.3 ns), and the frequency error from the phase's slope is within
       50 ppm, which is finer than the lock detector's one count in 256
       cycles (130 ppm)
   * - transistor
     - every divider cycle counts exactly the modulus that the co-simulated
       modulator asked, and the charge on C1 moves in the direction that
       removes the phase error

The settling figure ``settle_time_us`` is the time after which the 16-cycle
mean of the phase stays within 5% of the start error of its final value.

3. Results at tt
================

The figures below come from ``signoff sim signoff/olovar.toml loop --corner
tt`` (schematic, no extraction) and are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - band, group
     - 6, 0
   * - lock voltage
     - 0.823 V
   * - gain at lock (fit)
     - 70.6 MHz/V
   * - varactor load on vctrl at 1 MHz
     - 2.71 pF
   * - settling: final phase, divider after reference
     - 1.056 ns
   * - settling: phase spread, last 300 cycles
     - 0.316 ns
   * - settling: frequency error, last 300 cycles
     - -9.9 ppm
   * - settling: time to 5%
     - 2.29 us
   * - transistor run: count errors over 9 counted cycles
     - 0
   * - transistor run: C1 step over ten cycles, divider 1.5 ns late
     - +5.85 mV
   * - transistor run: supply power, output into 200 fF
     - 18.6 mW
   * - bench wall time
     - 944 s

4. Cost of the transistor deck
==============================

The whole transistor deck holds about 850 transistors. Its cost at tt,
measured by ngspice's own statistics in the same run, is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Time steps
     - Cost per step
   * - free run
     - 25 ns
     - 5,341
     - 29.0 ms
   * - transistor run
     - 120 ns
     - 24,442
     - 26.7 ms

The settling run needs about 7 us (700 reference cycles) to show a settled
and held lock. At 203 steps a nanosecond and 26.7 ms a step, that is about
1.4 million steps and 10.5 hours a corner on transistors, far over 30
minutes. The loop bench therefore makes the two runs described above.

The bench took 944 s at tt in the run above, with other benches sharing the
machine, over the 12 minutes that the architecture budgets for it. In the
whole sign-off run of ``make check`` it took 494, 409 and 631 s at tt, ss_hot
and ff_cold. The transistor run is the longest part of it.
