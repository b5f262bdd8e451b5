==================
Olovar unit tests
==================

1. Design
=========

The loop model, the benches' measurements and the picks behind the model's
rows are checked by the pytest suite in ``tests/``, run from the tree's root
by ``python3 -m pytest -q tests`` in about 40 s on one core. Each test gives
a function an input whose answer is known by hand or in closed form, and
compares the result with a tolerance that is smaller than the error the
test must catch: a factor of 2
(3 dB on a density, 41% on a jitter), a flipped sign, or a minimum taken for
a maximum. Every worst-case pick is tested with three or more unequal values
in several orders, so that a swapped minimum and maximum, or a pick of the
first or last value, fails.

The test files that cover the model and the measurements are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - File
     - Subject
   * - ``test_model_noise.py``
     - oscillator phase noise, modulator shaping, sources through the loop,
       integrated jitter
   * - ``test_model_time.py``
     - stepped loop, settling, relock, tone search and fractional spur
   * - ``test_model_loop.py``
     - filter, bandwidth, peaking, varactor load fit, calibration
   * - ``test_model_bench.py``
     - model bench flow on synthetic blocks, its worst-case picks and pump
       block
   * - ``test_measure.py``
     - waveform measurements, lock and correction verdicts, band overlap
   * - ``test_corner.py``
     - loop bench picks, settling time, comparison with the model
   * - ``test_noise_bench.py``
     - impulse sensitivity and noise spectra of the noise bench
   * - ``test_tolerances.py``
     - the absolute tolerance of every comparison in the files above

2. Tolerances
=============

``pytest.approx`` keeps an absolute tolerance of 1e-12 and numpy's
``allclose`` and ``isclose`` one of 1e-8 unless told otherwise. Either floor
is larger than a jitter in seconds, a charge in coulombs or a noise density
in V^2/Hz, so a comparison with the default passes any value of that size.
Every comparison in the files of section 1 therefore names its absolute
tolerance: ``abs=0`` or ``atol=0`` with a relative tolerance, or an absolute
one in a unit where it means something (ps, dB, fC, MHz, ppm, mV).
``test_tolerances.py`` parses each of those files and fails on any
``approx``, ``allclose``, ``isclose`` or ``assert_allclose`` call without
its absolute keyword. Where only ``abs`` is given to ``approx``, its relative
tolerance is not used at all.

The floor had hidden two wrong known answers, both in the tests. The noise
spectrum case's last density was squared from 1.8e-11 in place of the
2.03e-11 V/rtHz that the case file holds, and the known pump pulse of the
cycle charge case held 151 samples of 100 uA, which is 51 fC net and not
the 50 fC written.

3. Known answers
================

The known answers of the noise model are given in the following table. The
jitter band is 10 kHz to 50 MHz, so the jitter of a flat L(f) of X dBc/Hz is
sqrt(2 10^(X/10) 49.99 MHz) / (2 pi f0).

.. list-table::
   :header-rows: 1

   * - Case
     - Answer
     - Tolerance
   * - flat -110 dBc/Hz at 3.05 GHz
     - 1.6500 ps
     - 0.0001 ps
   * - flat -100 dBc/Hz at 3.05 GHz
     - 5.2177 ps
     - 0.0001 ps
   * - flat -120 dBc/Hz at 2.92 GHz
     - 0.5450 ps
     - 0.0001 ps
   * - flat -110 dBc/Hz from 1 kHz to 1 GHz, band alone counted
     - 1.6500 ps
     - 0.0001 ps
   * - reference at -150 dBc/Hz through a loop with a gain of 100 at
       50 MHz, N of 29.2 and 30.5
     - -150 + 20 log10(N) dBc/Hz flat, 0.5032 ps
     - 0.01 dB, 0.0001 ps
   * - modulator phase at the divider, 1 MHz
     - -95.86 dB rad^2/Hz, 20 dB a decade
     - 0.01 dB
   * - modulus noise of the modulator's own sequence (2^17 cycles at
       30.5 + 2^-12) against the model, four bands from 0.2 to 40 MHz
     - 0 dB, 40 dB a decade from 0.1 to 10 MHz
     - 0.5 dB, 1 dB a decade
   * - modulator at the output, in band, N of 29.2 and 30.5
     - the divider phase itself (|H/N|^2 = 1)
     - 0.01 dB
   * - oscillator far above the loop
     - free-running L(f) + 3.01 dB
     - 0.05 dB
   * - tank of 300 Ohm, 1.4 pF and 0.55 V at 1 MHz
     - -122.29 dBc/Hz
     - 0.01 dB
   * - model bench's synthetic oscillator at 1 MHz
     - -129.46 dBc/Hz
     - 0.01 dB
   * - flicker corner with an ISF offset of 0.2
     - 74.07 kHz
     - 0.01 kHz
   * - vctrl noise of 1e-16 V^2/Hz at 1 GHz
     - -181.94 dB rad^2/Hz
     - 0.01 dB
   * - pump noise of 1e-24 A^2/Hz in band
     - -114.35 dB rad^2/Hz
     - 0.01 dB

The known answers of the stepped loop and the measurements are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Answer
     - Tolerance
   * - tone of peak A on bin 300 of 8192, A of 0.02, 2e-3 and 2e-4 rad
     - -40, -60 and -80 dBc at bin 300
     - 0.05 dB, exact bin
   * - tones on bins 300 and 20 over a 40 rad phase ramp
     - -60 and -80 dBc at their bins
     - 0.05 dB, exact bin
   * - three tones of 0.02, 6e-3 and 2e-3 rad in four orders
     - -40 dBc at the largest one's frequency
     - 0.3 dB, one bin
   * - settling with up and down of 100 and 80 uA, either way round, bleed
       10 uA, overlap 300 ps
     - mean phase 0.94 and 1.325 ns
     - 3 ps
   * - spur run with up and down of 100 and 50 uA, either way round
     - mean divider edge 0.85 and 2.3 ns
     - 20 ps
   * - relock droop of 2 pA over 100 ms on the test filter
     - 1.587 mV on every node but C1 and the pump output
     - 0.01 mV
   * - correction with up 120 uA and down 80 uA
     - 192 and -112 fC in the first two cycles, every ratio 1
     - 0.2%
   * - the same with the currents given the wrong way round
     - ratios 0.667 and 1.5
     - 0.2%
   * - model bench's noise point, bleed 10 uA, up 100 uA, down 98.5 uA,
       overlap 290 ps
     - lock offset 0.99565 ns
     - 0.01 ps
   * - trapezoidal slowing of a 6 ps step at 3 GHz
     - 1065.9 ppm
     - 0.1 ppm

4. Worst-case picks
===================

The pick behind each of the model's rows, and the test that checks it, are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Pick
     - Test
   * - bandwidth_low, bandwidth_high, peaking
     - ``model_bench.loop_spread``: least and greatest bandwidth and greatest
       peaking over every ratio's lock point
     - three lock points of unequal gain, pump and load in all six orders
   * - frac_spur
     - ``spurs.worst_spur`` over the fractions, ``spurs.tone_dbc`` over the
       tones of one record, the fraction that ``model_bench`` reports
     - three levels in three orders, three tones in four orders, the
       reported fraction against the index returned
   * - relock
     - ``relock.relock`` over its twelve cases, the case that
       ``model_bench.relock_figures`` reports
     - twelve times in three orders, four in four orders, and the start
       state of each case against its name
   * - model_agreement
     - ``corner.compare_with_model`` over its four errors
     - either of two unequal errors the larger

5. Mutation run
===============

5.1 Method
----------

``tests/mutations.py`` holds a table of 103 mutations of the kinds that the
review applied: a factor of 2, a flipped sign or comparison, minimum and
maximum swapped, the first or last value for the worst, a swapped edge and a
swapped argument order. They lie in ``model/noise.py`` (23),
``model/spurs.py`` (17), ``model/relock.py`` (16), ``benches/model_bench.py``
(22) and ``measure/__init__.py`` (25). The tree is copied once into a
scratch folder, from the working tree's tracked files or from a commit. Each
row replaces one text that occurs exactly once in its file, runs pytest with
``-x`` on the test files of that file (given in the script), and restores
the file. A row is caught when pytest fails. The script is run by hand. It
is not collected by pytest and is not part of ``make check``. On the tree
with the tests it takes about 10 minutes on one core.

The run is repeated by the following command from the tree's root, or with
``--commit REV`` for the tree of a commit and ``--only NAME ...`` for some
rows.

.. code-block:: text

   python3 tests/mutations.py

5.2 Results
-----------

The counts of the two runs are given in the following table. The first ran
the table on the tree as it stood before these tests were written, the
second on the tree with them.

.. list-table::
   :header-rows: 1

   * - Tree
     - Command
     - Caught
     - Survived
   * - before the tests (commit 67de038)
     - ``python3 tests/mutations.py --commit 67de038``
     - 55
     - 48
   * - with the tests (commit 91f53b9)
     - ``python3 tests/mutations.py --commit 91f53b9``
     - 100
     - 3

Of the 48 rows that survived the first run, 45 are caught by the tests of
sections 2 to 4. Seven of them had a test whose answer the default floor
swallowed: a 3 dB error in the tank's noise, the filter and the reference,
the three rows of the pump's gating and the jitter's factor of 2. The other
38 had no test that could see them. Among these are the modulator's
first-order shaping and its 1/N^2 at the output, the oscillator's transfer
to the output, every pick of the model bench, the relock and spur picks,
the relock start state of each case, the pump block's signs and every use
of unequal up and down currents.

The rows that survive the second run are given in the following table.
Each is equivalent: no input can tell it from the original.

.. list-table::
   :header-rows: 1

   * - Row
     - Kind
     - Reason
   * - ``noise-ssb-flicker-isf-sign``
     - flipped sign
     - the cycle mean of gamma times the flicker amplitude is squared, so
       its sign is lost
   * - ``spur-halves-enbw``
     - swapped argument
     - the noise bandwidth of the periodic Blackman-Harris window is
       2.00435 bins at every length, so the half records' own value equals
       the whole record's
   * - ``bench-noise-on-times-swapped``
     - swapped argument order
     - the pump's gating weight is a sum over the up and down on-times, so
       their order is lost
