=====================
Olovar divider chain
=====================

1. Chain
========

The divider is a chain of five 2/3 cells (``cells/top/divider.spice``),
clocked by the CML-to-CMOS buffer at the oscillator's rate. Each cell divides
its clock by two, or by three once in a cycle when its program bit is set
and the modulus line of the cell after it is high. The first two cells are
TSPC cells (``div23_tspc``) and the other three are static cells
(``div23``). The cells are given in the following table, with their clock
rate for a 3.2 GHz input.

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
     - ``div23_tspc``
     - ``fo0``, the inverse of q of cell 1
     - 1.6
   * - 3
     - ``x2``
     - ``div23``
     - ``fo1``, the inverse of q of cell 2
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

A TSPC cell clocks the next cell from ``fo``, the inverse of its q, which
rises at the edge where the cell samples its modulus input, so that input has
a whole period of the cell's output to settle. The first cell's modulus line
leaves the chain through an inv_2 and an inv_8 as ``mod0``, which marks the
end of each cycle and clocks the modulus register, the root of the
modulator's clock tree and the loss-of-reference detector's clock buffer.
The second cell's modulus line (``mod1``) goes straight to the first cell,
and through a clkbuf_2 to the detector as ``fout``, the divided clock that
the detector compares with the reference.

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

3. Cells
========

3.1 TSPC cell
-------------

The cell holds a period flop (q) and a modulus flop (m), both true
single-phase flops of three stages. The period flop's first stage is a
clocked aoi21 of q, m and the latched program bit, so q stays low for one
more period when m and the bit are high. The modulus flop takes
!(mod_in * q) from a static nand2, and its first stage is a clocked
inverter, so its third stage is m itself and drives the ``mod_out`` port
with no inverter after it. m falls within 40 ps of the edge that ends a
swallow, and the period flop's first stage can precharge from the falling
edge of the clock. q and m are dynamic while the clock is low, so each
carries only what must see it: the ``fo`` inverter hangs on a copy of q's
third stage, and the chain buffers the modulus lines where they leave it.

The loop that limits the chain runs from the input edge that clocks the
second cell, through the second cell's m and the first cell's nand2 and
first stage, to the first cell's sampling edge two input periods later.
At 3.6 GHz and ss_hot it took 534 ps of the 556 ps available with two
inverters after the second cell's m, and 385 ps without them.

3.2 Buffer
----------

The buffer (``cml2cmos``) is a CML pair MIM-coupled to the tank and biased
from its own string, followed on each side by an AC-coupled inverter held at
its own threshold by a feedback resistor. Both inverters of a side are
low-threshold devices of the same sizes, so the second slices the first
one's output at its centre at every corner. A cross-coupled pair holds the
sides in antiphase, and four inverters, tapered by about two and a half a
stage, drive ``clk``. In standby ``en`` switches off the tail, the string and
the inverters' supply, and two minimum nfets hold the second inverters'
outputs low, so ``clk`` rests low.

The input stage is unchanged, so the tank sees the same capacitance. The
capacitance of one input at 3 GHz, from an AC run of the buffer with its
bias block and 70 fF on ``clk``, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (fF)
     - Now (fF)
     - Change (%)
   * - tt
     - 9.12
     - 9.10
     - -0.25
   * - ss_hot
     - 8.85
     - 8.81
     - -0.37
   * - ff_cold
     - 9.45
     - 9.44
     - -0.14

The buffer draws 5.25 mW at tt (3.3 mW before) in the moduli bench's
modulator runs, and the chain 0.79 mW (``signoff sim signoff/olovar.toml
divider --corner tt --samples 0 -j 1``).

4. Speed margin
===============

Every cell must count right 20% above the corner's highest band frequency,
the top of band 0 at vctrl 1.3 V, at ss_hot and at the slow-cold crossing
(ss, -40 C, 1.71 V). The speed bench measures that frequency at each corner
and steps the input through plateaus from 1.1 to 1.6 times it, 5% of it
apart, with modulus 31 so that cells 1 to 4 all swallow. ``fmax_ghz`` is the
highest frequency up to which every plateau counts right, both the chain's
count and each of cells 1 to 4 on its own clock, and ``cellN_fmax_ghz`` the
same on cell N's own count alone. The figures are given in the following
table (``signoff sim signoff/olovar.toml divider_speed --corner C --samples
0``, and for the crossing ``signoff sim`` of bench ``divider_speed`` from
the configuration that ``benches/crossings.py`` writes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Top band (GHz)
     - 20% above (GHz)
     - fmax_ghz, every cell
     - Margin (%)
     - First plateau that failed (GHz)
   * - tt
     - 3.189
     - 3.827
     - at least 5.102
     - at least 60
     - none up to 1.6 times
   * - ss_hot
     - 3.157
     - 3.788
     - 4.104
     - 30
     - 4.262 (1.35 times)
   * - ff_cold
     - 3.149
     - 3.779
     - at least 5.039
     - at least 60
     - none up to 1.6 times
   * - ss_cold crossing
     - 3.348
     - 4.017
     - 4.184
     - 25
     - 4.352 (1.3 times)

Every cell keeps the 20% at the three corners and at the slow-cold
crossing, and each cell's own figure equals the chain's. The plateaus are 5%
of the top band apart, so ``fmax_ghz`` is a lower bound that rises in those
steps, and at tt and ff_cold the highest plateau still counted right. The
slow-cold crossing has the least room: the chain counts right at 1.25 times
the top band (4.184 GHz) and wrong at 1.3 times. Every plateau above the
first failure failed too. The previous chain counted wrong from 3.4 GHz at
ss_hot (failure note divider-speed-margin) and its buffer gave no clock at
the slow-cold crossing (divider-slow-cold-clock). The figures were taken
with the sign-off bench's coarse step. The speed run of ``--full`` (a
fiftieth of a period, default tolerance, gate open and the modulator's
leaves driven) was run alone at ss_hot and at the slow-cold crossing, from
copies of the two configurations whose bench ``divider_speed`` runs
``python3 benches/divider_bench.py --full speed``. It gave the same result
at ss_hot (right up to 4.104 GHz, wrong from 4.262 GHz) and one plateau more
at the slow-cold crossing (right up to 4.352 GHz, 30%, wrong from 4.519
GHz), so the coarse step errs low there. Each took about 8 CPU minutes.

5. Benches
==========

5.1 Runs
--------

The divider has two sign-off benches, both the command
``python3 benches/divider_bench.py``. Without options it is the moduli bench
(bench ``divider``, row divider_moduli), and with ``--speed`` the speed
bench (bench ``divider_speed``, row divider_speed_margin). The two are apart
so that a fault which only the moduli can show reruns the moduli runs alone.
``--full`` gives both in the longer form of ``make divider-full`` (bench
``divider_full``). Each bench first runs the oscillator at its top band
(``benches/divider.sp``: bias, oscillator and buffer, 30 ns) and takes from
it the top frequency and the tank's amplitude and common mode. Every later
run drives the buffer from a differential source of that amplitude and
common mode through 300 Ohm, because the oscillator is not the block under
test, and the runs go two at a time. The runs are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Input (GHz)
     - Word source
     - Cycles judged, sign-off
     - Cycles judged, ``--full``
   * - ``tank``
     - both
     - none
     - none
     - band 0, group 0, vctrl 1.3 V, from 18 to 30 ns
     - the same
   * - ``moduli0``, ``moduli1`` (four runs with ``--full``)
     - moduli
     - 3.2
     - the bench's schedule
     - 52: every modulus from 16 to 63 once, high and low in turn (63,
       16, 62, 17 and so on), so the extension switches at every cycle
     - 104: every modulus rising, then high and low in turn, so every
       modulus after two different moduli
   * - ``n306``, ``n305``
     - moduli
     - 3.2
     - co-simulated modulator at N = 30.6 and 30.5 + 2^-12
     - 4 and 8 from the modulator's first word, one 31-to-32 and one
       32-to-31 crossing in ``n305``
     - 16 each, crossings in both
   * - ``speed``
     - speed
     - 1.1 to 1.6 times the top band in steps of 0.05
     - the bench's schedule, 31
     - one whole cycle a plateau, after the cycle across the step
     - the same

The sign-off runs take at most a sixteenth of an input period a step with a
relative tolerance of 3e-2, and the runs of ``--full`` a fiftieth with
ngspice's default tolerance. In the sign-off runs the clock gate is held
shut, which leaves its clock input loading ``clk`` as when it is open, and
the modulator's clock-tree root carries its four leaves' input pins (8.4 fF)
in place of the leaves, with the word source clocked from the root. With
``--full`` the gate is open and the leaves drive the modulator's 78 clock
pins. The loads are otherwise the same in every run: the clock gate on
``clk`` with 200 fF on its output, the detector's kit flop on ``fout``, on
``mod0`` the six dfxtp_1 flops of the modulus register, the root clkbuf_4 of
the modulator's clock tree and the detector's clkbuf_4, a buf_2 from each
register bit to the chain, and the consumers' own input devices on the bias
block's other outputs.

At ss_hot the same six words (31, 63, 16, 47, 32, 20) at 3.2 GHz counted
alike at both settings, and ``mod0`` and ``fout`` fell within 4 ps of each
other after their clock edges. The moduli runs are 20% or more below the
chain's highest frequency, so a step of a sixteenth of a period does not
decide a count there. The speed plateaus are not, so near ``fmax_ghz`` the
coarse step can move the result by one plateau, and ``--full`` repeats the
sweep at a fiftieth of a period.

5.2 Judging
-----------

The word source is clocked by the modulator's clock and released on a
falling edge of it. The word it gives after its m-th clock edge is
registered at the next ``mod0`` edge and asked of the cycle after that, and
the modulator gives its reset word (30) first. A cycle runs from one rising
``mod0`` edge to the next, and its length is the number of rising input
edges in it. Each length is compared with the schedule or with the
modulator's reference model (``model/mash.py``), which is bit-exact with the
RTL, and the register's word just before each edge with the same sequence
(``register_errors``). Cells 1 to 4 are also judged on their own clocks:
every output period must be two or three clock periods, and the periods of
three must match the swallows asked of that cell. The fifth cell runs at a
sixteenth of the input rate and is held while the extension is off, so the
chain's count judges it. On a speed plateau the last cycle that lies whole
inside it is judged, and a plateau with no such cycle counts as wrong.

The moduli bench stops with an error where a record is missing or garbled,
where a run ends before its cycles, where a modulus from 16 to 63 is not
judged (or is judged after fewer than two different moduli with
``--full``), and where the modulator runs do not cross 31/32 in both
directions. The speed bench stops where no plateau was judged.

5.3 Figures
-----------

The figures that the benches print are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Meaning
   * - ``count_errors``
     - moduli
     - cycles of the moduli and modulator runs whose length differs from
       the modulus asked, the figure of row divider_moduli
   * - ``errors_fixed``, ``errors_n306``, ``errors_n305``, ``cycles_*``
     - moduli
     - the same by run kind, and the cycles judged
   * - ``crossings_up``, ``crossings_down``
     - moduli
     - 31-to-32 and 32-to-31 crossings in the judged modulator cycles
   * - ``register_errors``
     - moduli
     - words held by the register that differ from the sequence
   * - ``divider_mw``, ``buffer_mw``
     - moduli
     - chain and buffer power over the modulator runs' judged cycles
   * - ``band_top_ghz``, ``tank_amplitude_v``, ``tank_vcm_v``
     - both
     - the tank run's frequency, amplitude a side and common mode
   * - ``margin_target_ghz``
     - speed
     - 1.2 times ``band_top_ghz``
   * - ``fmax_ghz``, ``margin_pct``
     - speed
     - highest frequency up to which the chain and cells 1 to 4 count
       right, and its margin above the top band, the figure of row
       divider_speed_margin
   * - ``cellN_fmax_ghz``, ``cellN_margin_pct``
     - speed
     - the same on cell N's own count (N from 1 to 4)
   * - ``errors_speed_F``
     - speed
     - wrong cycles on the plateau at F MHz
   * - ``wall_RUN_s``, ``ngspice_cpu_s``, ``wall_s``
     - both
     - each run's wall time, the CPU time of all ngspice runs, and the
       bench's wall time

With ``--full`` the moduli runs' 3.2 GHz is a further point of the speed
figures.

5.4 Results and cost
--------------------

The moduli bench's counts and the cost of both benches at each corner are
given in the following table (``signoff sim signoff/olovar.toml divider
--corner C --samples 0 -j 1`` and ``signoff sim signoff/olovar.toml
divider_speed --corner C --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner
     - count_errors
     - register_errors
     - Moduli bench, ngspice CPU (min)
     - Speed bench, ngspice CPU (min)
   * - tt
     - 0 of 64
     - 0
     - 8.4
     - 3.3
   * - ss_hot
     - 0 of 64
     - 0
     - 8.2
     - 2.9
   * - ff_cold
     - 0 of 64
     - 0
     - 12.1
     - 3.7
   * - ss_cold crossing
     - 0 of 64
     - 0
     - 8.6
     - 3.2

The CPU time is ``ngspice_cpu_s``, the sum over the bench's ngspice runs,
on a machine of 8 cores shared with other benches' simulations, which moved
the same run's time by up to a third in earlier runs. In the moduli bench
the two sweep runs take about two thirds of it.

Over the three corners the moduli bench takes 28.7 CPU minutes and the
speed bench 9.9. A fault that fails row divider_moduli reruns only the
moduli bench at every corner. Before the split it reran the one bench of
both, with three plateaus, at 35.5 CPU minutes (11.3, 10.4 and 13.8 at tt,
ss_hot and ff_cold, from ``signoff sim signoff/olovar.toml divider --corner
C --samples 0`` on the same cells). The planted fault that clocks the
extension flop from the fifth cell's modulus line was applied to a copy of
the tree and caught by the moduli bench at tt (``signoff sim
signoff/olovar.toml divider --corner tt --samples 0 -j 1``):
``count_errors`` of 32, 31 of the 52 sweep cycles and 1 of the 8 cycles of
``n305``, in 9.6 CPU minutes. It was not run at ss_hot or ff_cold.

5.5 Operating point of the loop deck
------------------------------------

With the oscillator not yet swinging, the buffer's ``clk`` rests low, so q,
qf and m of the first cell are driven by no device, and with ``fo0`` high
neither are xq, yq and ym of the second. The whole-loop transistor deck
found no operating point at ff_cold until it gave these seven nodes a
consistent initial charge (both cells with q and m low), which is released
at time zero. No circuit element is added, and keepers that held the nodes
slowed the first cell's m until the chain stopped at ss_hot. With the
charge given, the loop bench locks at tt, ss_hot and ff_cold with no count
error. Its model agreement at tt (24.7% against at most 20%) misses, as it
does with the earlier cells once the model's moduli are aligned with the
run's (29.3%), so the miss belongs to the model (loop bench note, section 4).
