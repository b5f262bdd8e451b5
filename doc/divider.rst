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
first stage, to the first cell's sampling edge two input periods later. The
hand runs that timed it at ss_hot, with and without inverters after the
second cell's m, are recorded in failure note divider-speed-margin.

3.2 Buffer
----------

The buffer (``cml2cmos``) is a CML pair MIM-coupled to the tank and biased
from its own string. Each CML output drives a low-threshold source follower
(nfet_01v8_lvt 1.5/0.15, 100 uA from the tail's mirror), and each follower
an AC-coupled inverter held at its own threshold by a feedback resistor.
Both inverters of a side are low-threshold devices of the same sizes
(pfet_01v8_lvt 6/0.35, nfet_01v8_lvt 2/0.15), so the second slices the
first one's output at its centre at every corner. A cross-coupled pair holds
the sides in antiphase, and four inverters, tapered by about two and a half
a stage, drive ``clk``. In standby ``en`` switches off the tail, the string,
the followers and the inverters' supply, and two minimum nfets hold the
second inverters' outputs low, so ``clk`` rests low.

The first cut's standard-threshold inverters had no gain at the slow-cold
crossing, and the buffer gave no clock there (failure note
divider-slow-cold-clock). Low-threshold inverters of the size that gain
needs, hung straight on the CML outputs, raised the conductance that each
side of the tank sees by 3.0 to 4.3%, and inverters small enough to keep it
gave no clock at ss_hot or at the slow-cold crossing (failure note
cml2cmos-tank-load). The followers keep what the CML stage carries close
to the first cut's single small inverter.

The admittance of one input at 3 GHz is given in the following table, small
signal at the operating point and from the fundamental of the input current
with the tank's 0.55 V swing a side. The runs are bench ``buffer_input``
(``benches/buffer_input.sp``: bias block, buffer and 70 fF on ``clk``,
``signoff sim signoff/olovar.toml buffer_input --corner tt,ss_hot,ff_cold``
and ``--corner ss_hot --at temp=-40``), on the cells of commit ``67de038``
(first cut) and of commit ``97cabb2`` (now), schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - G small signal, first cut / now (uS)
     - C small signal, first cut / now (fF)
     - G with swing, first cut / now (uS)
     - C with swing, first cut / now (fF)
   * - tt
     - 60.267 / 60.619
     - 9.118 / 9.186
     - 58.364 / 58.375
     - 7.704 / 7.739
   * - ss_hot
     - 53.523 / 53.749
     - 8.846 / 8.901
     - 51.145 / 51.113
     - 7.692 / 7.723
   * - ff_cold
     - 68.035 / 68.466
     - 9.450 / 9.550
     - 66.931 / 66.999
     - 7.569 / 7.614
   * - ss, -40 C, 1.71 V
     - 58.340 / 57.903
     - 9.316 / 9.358
     - 54.669 / 54.409
     - 7.515 / 7.538

The conductance moves by at most 0.44 uS (0.75%) small signal and 0.26 uS
(0.48%) with the swing, and the capacitance by at most 0.10 fF and 0.044 fF,
against a tank whose parallel resistance is about 250 Ohm. The buffer of
commit ``680a64d``, with its inverters on the CML outputs, gave 1.4 to
2.3 uS more small signal and 1.0 to 1.4 uS more with the swing in the same
bench. The same runs give the first inverter's small-signal gain at 3 GHz as
2.96, 2.36, 3.39 and 2.56 at tt, ss_hot, ff_cold and the slow-cold crossing,
where the first cut's was 2.07, 1.71, 2.71 and 0.35.

In the moduli bench's modulator runs at tt the buffer draws 5.57 mW and the
chain 0.79 mW (``buffer_mw`` and ``divider_mw``, section 5.4).

The oscillator bench with this buffer on the tank gave the same figures at
ff_cold as the project's summary gives for the first cut: range_low 2.8178
GHz, range_high 3.1484 GHz and band_overlap 118.74% (``OLOVAR_JOBS=1
signoff sim signoff/olovar.toml vco --corner ff_cold -j 1`` on commit
``efa4b53``, schematic). The model bench was not run with this buffer, so
its least bandwidth at ff_cold is not known for it.

4. Speed margin
===============

Every cell must count right 20% above the corner's highest band frequency,
the top of band 0 at vctrl 1.3 V, at ss_hot and at the slow-cold crossing
(ss, -40 C, 1.71 V). The speed check (bench ``divider_speed``) measures that
frequency at the corner and counts the schedule 31, 63, 31, 32, 16, 47 (led
by 47) at 1.2 times it, so every swallow of cells 1 to 4, every swallow of
all five and the extension switching both ways are counted at the margin.
``margin_pct`` is 20 when the chain's count and each of cells 1 to 4 on its
own clock are right there, and -100 otherwise, so it is a checked lower
bound and not the highest frequency. The figures are given in the following
table (the clean-clone run of ``make check`` on commit ``ad7ecfa``,
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Top band (GHz)
     - Tank, a side and common mode (V)
     - Checked at (GHz)
     - margin_pct
     - CPU (min)
   * - ss_hot
     - 3.157
     - 0.487, 0.487
     - 3.788
     - 20
     - 3.7
   * - ss, -40 C, 1.71 V
     - 3.347
     - 0.584, 0.533
     - 4.017
     - 20
     - 3.1

Both rows hold. The highest frequency at which the chain counts right was
not measured with these cells. It is the speed sweep of ``make
divider-full`` (bench ``divider_full``, plateaus from 1.1 to 1.6 times the
top band in steps of 0.05), which was not run in this round. Under the
oscillator cores tried for the drift, whose top band and swing differ, the
chain counted wrong at 3.829 GHz at ss_hot with every cell right alone, and
at the slow-cold crossing wrong at 3.867 GHz while right at 3.912 and
3.927 GHz with other drives (failure note divider-chain-speed-drive, open
list, divider_speed_window).

5. Benches
==========

5.1 Runs
--------

The divider has two sign-off benches, both the command
``python3 benches/divider_bench.py``. Without options it is the moduli bench
(bench ``divider``, row divider_moduli), and
with ``--speed`` the speed check (bench ``divider_speed``, rows
divider_speed_margin and divider_speed_margin_slow_cold). ``--full`` gives
the longer form of ``make divider-full`` (bench ``divider_full``). Each bench
first runs the oscillator at its top band (``benches/divider.sp``: bias,
oscillator and buffer, 30 ns) and takes from it the top frequency and the
tank's amplitude and common mode. Every later run drives the buffer from a
differential source of that amplitude and common mode through 300 Ohm,
because the oscillator is not the block under test, and the runs go two at
a time where ``OLOVAR_JOBS`` allows (one in ``make check``). The runs are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
     - Input (GHz)
     - Word source
     - Cycles judged, sign-off
     - Cycles judged, ``--full``
   * - ``tank``
     - all
     - none
     - none
     - band 0, group 0, vctrl 1.3 V, from 18 to 30 ns
     - the same
   * - ``moduli0`` (four runs with ``--full``)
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
     - 1.2 times the top band (sign-off), 1.1 to 1.6 times in steps of 0.05
       (``--full``)
     - the bench's schedule
     - 8: 47, 31, 63, 31, 32, 16, 47 and the lead's latency cycles
     - one cycle of 31 a plateau, after the cycle across the step

Every run takes at most a fiftieth of an input period a step, by trap with
ngspice's default tolerances and the KLU solver. The XSPICE bridges would
make ngspice cut the truncation tolerance (trtol) from 7 to 1 for the whole
circuit, so the decks set it back to 7 (``set xtrtol=7``). With the step
held to a fiftieth of a period this changes the steps taken little: in a
40 ns piece of ``moduli0`` at tt it removed 185 rejected steps of 6688 and
took the CPU time from 185 to 175 s, and KLU in place of the default sparse
solver took it to 126 s (failure note divider-bench-runtime).

In the sign-off runs the clock gate is held shut, which leaves its clock
input loading ``clk`` as when it is open, and the modulator's clock-tree
root carries its four leaves' input pins (8.4 fF) in place of the leaves,
with the word source clocked from the root. With ``--full`` the gate is open
and the leaves drive the modulator's 78 clock pins. The loads are otherwise
the same in every run: the clock gate on ``clk`` with 200 fF on its output,
the detector's kit flop on ``fout``, on ``mod0`` the six dfxtp_1 flops of
the modulus register, the root clkbuf_4 of the modulator's clock tree and
the detector's clkbuf_4, a buf_2 from each register bit to the chain, and
the consumers' own input devices on the bias block's other outputs.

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
chain's count judges it. On a speed plateau of ``--full`` the last cycle
that lies whole inside it is judged, and a plateau with no such cycle counts
as wrong.

The moduli bench stops with an error where a record is missing or garbled,
where a run ends before its cycles, where a modulus from 16 to 63 is not
judged (or is judged after fewer than two different moduli with
``--full``), and where the modulator runs do not cross 31/32 in both
directions. The speed bench stops where no plateau or check run was judged.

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
     - all
     - the tank run's frequency, amplitude a side and common mode
   * - ``margin_target_ghz``
     - speed
     - 1.2 times ``band_top_ghz``
   * - ``fmax_ghz``, ``margin_pct``
     - speed
     - highest checked frequency up to which the chain and cells 1 to 4
       count right, and its margin above the top band, the figure of rows
       divider_speed_margin and divider_speed_margin_slow_cold
   * - ``cellN_fmax_ghz``, ``cellN_margin_pct``
     - speed
     - the same on cell N's own count (N from 1 to 4)
   * - ``errors_speed_F``
     - speed, ``--full``
     - wrong cycles on the plateau at F MHz
   * - ``wall_RUN_s``, ``ngspice_cpu_s``, ``cpu_s``, ``wall_s``
     - all
     - each run's wall time, the CPU time of all ngspice runs, the
       bench's whole CPU time and its wall time

With ``--full`` the moduli runs' 3.2 GHz is a further point of the speed
figures.

5.4 Results and cost
--------------------

The moduli bench's counts and cost at each corner are given in the
following table (the clean-clone run of ``make check`` on commit
``ad7ecfa``, schematic). The CPU time is the bench's ``cpu_s``.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_errors
     - register_errors
     - buffer_mw, divider_mw
     - CPU (min)
   * - tt
     - 0 of 62
     - 0
     - 5.57, 0.79
     - 19.4
   * - ss_hot
     - 0 of 62
     - 0
     - 4.56, 0.73
     - 18.7
   * - ff_cold
     - 0 of 62
     - 0
     - 6.83, 0.86
     - 20.0

The tank's amplitude a side and common mode were 0.558 and 0.514 V at tt
(top band 3.189 GHz), 0.487 and 0.487 V at ss_hot (3.157 GHz) and 0.620 and
0.540 V at ff_cold (3.150 GHz).

Over the three corners the bench took 58.1 CPU minutes against the 25
that the budget gives it, and the speed check 6.8 for its two rows.
The bench cannot fit its line at 50 steps a period with the loads that it
must carry: every modulus once and the modulator's 12 judged cycles are
about 707 ns of circuit time a corner, and with 727 transistors a step
costs about 1.2 CPU seconds a nanosecond at tt, so the circuit time alone
needs about 14 CPU minutes a corner (failure note divider-bench-runtime).
The earlier figures of 44.7 to 55.0 CPU minutes a corner were measured on
the same machine while about eight other simulations shared it. The sweep
now runs as one simulation in place of two, which saves one start-up and
one release (56 ns a corner).

5.5 Planted fault
-----------------

The planted fault ``tests/faults/extension_wrong_cell.patch`` clocks the
extension flop from the fifth cell's modulus line, so once the fifth cell is
bypassed the extension never returns and every modulus from 32 to 63 counts
as one from 16 to 31. It is judged on row divider_speed_margin_slow_cold,
whose check counts 63, 32 and 47, so its rerun is one speed check at one
corner in place of the moduli bench at three. In the clean-clone run of
commit ``ad7ecfa`` sign-off applied it to a copy of the tree and ran that
row's bench: the chain's count was wrong at 1.2 times the top band while
cells 1 to 4 counted right on their own clocks, ``margin_pct`` was -100 and
the row was missed, in 2.2 CPU minutes. The moduli bench was not
run on the patched copy.

5.6 Operating point of the loop deck
------------------------------------

With the oscillator not yet swinging, the buffer's ``clk`` rests low, so q,
qf and m of the first cell are driven by no device, and with ``fo0`` high
neither are xq, yq and ym of the second. The whole-loop transistor deck
found no operating point at ff_cold until it gave these nodes a consistent
initial charge (both cells with q and m low), released at time zero. The
``.ic`` line is in ``benches/loop_transistor.sp``, and with it the loop
bench finds its operating point and locks at every corner (failure note
divider-loop-operating-point).
