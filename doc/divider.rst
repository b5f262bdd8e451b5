=====================
Olovar divider chain
=====================

1. Chain
========

The divider is a chain of five 2/3 cells (``cells/top/divider.spice``),
clocked by the CML-to-CMOS buffer at the oscillator's rate. Each cell divides
its clock by two, or by three once in a cycle when its program bit is set
and the modulus line of the cell after it is high. The first cell is a TSPC
cell (``div23_tspc``) and the other four are static cells (``div23``). A TSPC
second cell was tried for speed and gave the same counts, so the static cell
was kept (failure note on the second cell's margin).
The cells are given in the following table, with their clock rate for a
3.2 GHz input.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instance
     - Subcircuit
     - Clock
     - Rate (GHz)
   * - 1
     - ``x0``
     - ``div23_tspc``
     - buffer output
     - 3.2
   * - 2
     - ``x1``
     - ``div23``
     - ``fo0``, the inverse of q of cell 1
     - 1.6
   * - 3
     - ``x2``
     - ``div23``
     - ``fo1b``, ``fo1`` inverted by ``xfo1``, so cell 2's modulus line has a
       whole period of ``fo1`` to settle
     - 0.8
   * - 4
     - ``x3``
     - ``div23``
     - ``fo2``
     - 0.4
   * - 5
     - ``x4``
     - ``div23``
     - ``fo3``
     - 0.2

Cells 2 and 3 are clocked on the edge at which the cell before samples its
modulus input, so a change of that input has a whole period to settle. The
first cell's modulus output (``mod0``) marks the end of each cycle and clocks
the modulus register, the root of the modulator's clock tree and the
loss-of-reference detector's clock buffer. The second cell's modulus output
(``fout``) is the divided clock that the detector compares with the
reference.

2. Moduli
=========

The modulus word is registered on ``mod0`` and is counted in the cycle after
the edge that registers it. Each cell takes its program bit in a latch that
closes at the start of its own modulus window. The extension bit is retimed
by a kit flop on the fourth cell's modulus line, and while it is low the
fifth cell is held with q low and the fourth cell ends the chain. The word is
decoded as in the following table.

.. list-table::
   :header-rows: 1

   * - ext
     - Cells
     - Modulus
   * - 0
     - 1 to 4
     - 16 + 8 p3 + 4 p2 + 2 p1 + p0, so 16 to 31
   * - 1
     - 1 to 5
     - 32 + 16 p4 + 8 p3 + 4 p2 + 2 p1 + p0, so 32 to 63

The modulator asks for 28 to 32, so the fifth cell joins and leaves the chain
at every 31/32 crossing. It restarts at a known phase, so the first cycle
after 31 is 32.

3. Speed margin
===============

Every cell must count right 20% above the corner's highest band frequency,
the top of band 0 at vctrl 1.3 V, at ss_hot and at the slow-cold crossing
(ss, -40 C, 1.71 V). The margins found are given in the following table. The
chain's figure is the highest swept input frequency up to which every run
counted right, and a cell's figure the same on the cell's own count. Where
the sweep was stopped early the figure is a lower bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top band (GHz)
     - Chain (GHz)
     - Cell 1
     - Cell 2
     - Cells 3, 4
     - Runs
   * - tt
     - 3.265 (vco bench)
     - at least 3.6, +10%
     - at least 3.6
     - at least 3.6
     - at least 3.6
     - ``fixed0`` to ``fixed3``, ``n306``, ``n305``, ``speed3400``,
       ``speed3600``
   * - ss_hot
     - 3.177 (vco bench)
     - 3.2, +0.7%
     - at least 3.4
     - 3.2
     - at least 3.4
     - ``n306``, ``n305``, ``speed3400``
   * - ff_cold
     - 3.328 (vco bench)
     - at least 4.0, +20%
     - at least 4.0
     - at least 4.0
     - at least 4.0
     - ``n306``, ``speed3600`` to ``speed4000``
   * - slow-cold crossing
     - 3.346 (``osc_b00_g0_v1300``)
     - none
     - none
     - none
     - none
     - ``n306``, ``speed3400`` to ``speed3800``: the buffer gives no clock

Neither target is met. At ss_hot every wrong cycle at 3.4 GHz is one period
of ``fo0`` too long, for the static and the TSPC second cell alike, which
points at the path from the second cell's modulus output (``fout``) into the
first cell's sampling. At the slow-cold crossing the CML-to-CMOS buffer's
output stays at a rail, so the chain is never clocked. Power at tt is
0.72 mW for the chain and 3.31 mW for the buffer, from the fixed-modulus
runs.

4. Bench
========

The full divider bench is the command ``python3 benches/divider_bench.py``
(bench ``divider_full``, ``make divider-full``). At about 65 CPU-minutes a
corner it is a recorded sweep, not a sign-off bench yet: sign-off still runs
the earlier deck, benches/divider.sp, for divider_moduli. That deck steps at
most 12 ps, and because its XSPICE bridges cut trtol to 1 for the whole
circuit, it sets ``xtrtol=7``, ngspice's default for analog circuits. On a
copy of the tt run folder of be877f8 (three variants run side by side), the counts (0 errors in 111
judged cycles), the delays (173.8 and 456.1 to 456.2 ps) and the powers
(within 0.06%) stayed the same, and the run took 445 CPU-seconds in place of
582 (420 with only the written vectors saved, as the deck now does).

The full bench splits its transients into the runs of the
following table and makes at most three at a time (``OLOVAR_JOBS``, default
3). Every transient steps at most a fiftieth of an input period.

.. list-table::
   :header-rows: 1

   * - Run
     - Input (GHz)
     - Word source
     - Cycles judged
   * - ``fixed0`` to ``fixed3``
     - 3.2
     - the bench's schedule
     - 104: every modulus from 16 to 63 rising, then high and low in turn
       (63, 16, 62, 17 and so on), in four runs of about 1000 input periods
   * - ``n306``, ``n305``
     - 3.2
     - co-simulated modulator at N = 30.6 and 30.5 + 2^-12
     - 16 from the modulator's first word
   * - ``speed3400`` to ``speed4200``
     - 3.4 to 4.2 in steps of 0.2
     - the bench's schedule, 31, 63, 16, 47, 32
     - 6
   * - ``osc_b00_g0_v1300``
     - none
     - none
     - oscillator in band 0, group 0, at vctrl 1.3 V, the corner's highest
       band frequency

The tank is driven by a differential sine of 0.55 V a side at 0.62 V through
its 300 Ohm parallel resistance into cml2cmos. The buffer's output carries
the clock gate with 200 fF on its output, and ``fout`` the detector's kit
flop. ``mod0`` carries the six dfxtp_1 flops of the modulus register, the
root clkbuf_4 of the modulator's clock tree (four clkbuf_4 leaves on 78
clock pins) and the detector's clkbuf_4, and each register bit reaches the
chain through a buf_2. The bias block's pump and tail outputs carry their
consumers' input devices.

The word source is clocked by a leaf of the modulator's clock tree. It is
released on a falling edge of that clock, so its first word is taken at a
known edge. The word that the source gives after its m-th clock edge is
registered at the next ``mod0`` edge and asked of the cycle after that, and
the modulator gives its reset word (30) first. A cycle runs from one rising
``mod0`` edge to the next, and its length is the number of rising input
edges in it. Each length is compared with the schedule or with the
modulator's reference model (``model/mash.py``), which is bit-exact with the
RTL. The register's word just before each edge is compared with the same
sequence and printed as ``register_errors``. Cells 1 to 4 are also judged
on their own clocks: every output period must be two or three clock periods,
and the periods of three must match the swallows asked of that cell. The
fifth cell runs at a sixteenth of the input rate and is held while the
extension is off, so the chain's count judges it.

``count_errors`` is the number of cycles of the fixed and modulator runs
whose length differs from the modulus asked. ``fmax_ghz`` is the highest input frequency up to which every run
counts right, and ``cellN_fmax_ghz`` the same for cell N (1 to 4) on its own count.
The margins are given above ``band_top_ghz``. The bench stops with an error
where a record is missing or garbled, where the source is not released or
the chain gives too few cycles, where a modulus is not judged after two
different moduli, and where the judged cycles of a ratio do not cross 31/32
in both directions.
