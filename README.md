# Olovar

Olovar is a fractional-N clock generator for the clock tree of a system on
chip. It multiplies a 100 MHz reference to 2.92 to 3.06 GHz on SKY130 at
1.8 V (5% either way) from -40 to 125 C (the top reaches 3.038 GHz at ff,
125 C and 1.89 V, open). A type-II charge-pump loop drives a
complementary cross-coupled LC oscillator whose gain is held steady across
its 16 bands by a switched varactor array, after the enhanced-Q varactor
oscillator for a GNSS receiver (see the references below). A MASH 1-1
modulator sets the ratio from 29.2 to 30.6. Every analog block is a
hand-written SPICE subcircuit on the kit's devices, simulated in ngspice. The
logic (registers, calibration, lock and loss-of-reference detection, standby
and the modulator) is synthesisable SystemVerilog, and a phase-domain model in
Python estimates bandwidth, noise, spurs and relock from the blocks' own
simulations at each corner.

## 1. Block diagram

```
ref_in ─► PFD ─► pump ─► filter ─► vctrl ─► oscillator ─► CML-to-CMOS ─┬─► gate ─► clk_out
           ▲               ▲  │                ▲  ▲                    │
           │   vctrl DAC ──┘  └─► comparator   │  └ band[3:0] (MIM bank)
           └──── 2/3 chain (28..32) ◄──────────┼───────────────────────┘
                    ▲ modulus                  └── group (switched varactors)
                  MASH 1-1 ◄── frac
        bias (resistor-referenced mirror) ─► pump, oscillator tail, buffer, varactor biases
```

## 2. Results

Every figure below is from the schematic (transistor netlists with junction
areas and estimated wire loads, no layout extracted yet) or from the model
built on it. All of them come from one run of `.ci/run` (`make check`) on a
clean clone of commit fefcad9 with an empty HOME and the distribution's own
python3 (3.13.5) first on PATH, whose last step is the whole sign-off run,
`signoff run signoff/olovar.toml`. It exited 0 and ended `SIGNOFF OPEN`
with every failure on the open list. Later commits change only the docs and
the open list. Rows that stand in signoff/pending are marked open.

The results of every row at each corner are given in the following table.

| Row | Limit | tt | ss_hot | ff_cold | Bench and source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.92 | 2.809 | 2.747 | 2.818 | vco, schematic |
| range_high (GHz) | at least 3.06 | 3.190 | 3.162 | 3.148 | vco, schematic |
| range_high_ff_hot (GHz, own row) | at least 3.06 |  |  | 3.038 at 125 C, 1.89 V, low passives, missed (open list) | vco, ff_cold moved to 125 C, schematic |
| band_overlap (%) | at least 25 | 136.0 | 108.1 | 118.7 | vco, schematic |
| bandwidth_low (MHz) | at least 0.7 | 0.779 | 0.721 | 0.716, missed as the loop sees it (open list) | model, constant gain and static pump currents |
| bandwidth_high (MHz) | at most 1.4 | 0.981 | 1.033 | 1.013 | model |
| peaking (dB) | at most 2 | 1.26, missed as the loop sees it (open list) | 1.17 | 1.57, missed as the loop sees it (open list) | model, constant gain |
| jitter (ps) | at most 2 | 1.20 | 1.31 | 1.22 | model, estimate |
| ref_spur (dBc) | at most -45 | -59.2 | -63.2 | -56.1 | pump, schematic |
| ref_spur_mismatch (dBc) | at most -45 | worst -58.7 of 5 |  |  | pump, schematic |
| frac_spur (dBc) | at most -38 | -41.1 | -39.9 | -38.7 | model, pump mismatch from its bench |
| frac_spur_mismatch (dBc) | at most -38 | worst -40.8 of 5 |  |  | model, 5 samples |
| relock (us) | at most 5 | missed from the exit request, 7.3 to 8.6 (open list) |  |  | model; 4.10, 4.73 and 3.61 are the time from the loop's close |
| power (mW) | at most 50 at tt | 20.4 |  |  | loop, transistor run |
| lock_typical | 1 | 1 |  |  | loop, settling and transistor runs |
| lock_corners | 1 | 1 | 1 | 1 | loop, settling and transistor runs |
| model_agreement (%) | at most 20 | 31.8 (open) | 14.8 | 34.7 (open) | loop, model against both runs |
| divider_moduli | 0 | 0 | 0 | 0 | divider, 3.2 GHz from cml2cmos, 50 steps a period |
| divider_speed_margin (%, own row) | at least 20 |  | 20 |  | divider_speed, counts right at 3.788 GHz |
| divider_speed_margin_slow_cold (%, own row) | at least 20 |  | 20 at -40 C |  | divider_speed, counts right at 4.017 GHz |
| logic_bench | 0 | 4 of 67 cases (open) |  |  | logic, Icarus around the plant |
| logic_cold_starts (own row) | 0 | 0 of 45 cold starts |  |  | logic, tables of tt, ss_hot and ff_cold |
| logic_reset | 0 | 0 |  |  | reset, Icarus |
| held_codes_drift (own row) | 0 | 6 of 6 (open) |  |  | vco_drift, codes kept at 27 C, held at -40 and 125 C, schematic |
| restore_error (mV, own row) | at most 15 | worst 10.5 of 5 samples |  |  | pump, schematic |
| restore_error_slow_cold (mV, own row) | at most 15 |  | 1.9 at -40 C |  | pump, schematic |
| standby_pulse, flow rows |  | open |  |  | gate bench and flow not built |
| phase_noise_stretch (dBc/Hz) | stretch, -114 | -116.7 | -116.7 | -117.0 | model, estimate |
| jitter_stretch (ps) | stretch, 1.5 | 1.20 | 1.31 | 1.22 | model, estimate |

The loop locks at every corner with no count error, drawing 20.4 mW at tt.
The divider is the reworked chain: TSPC first and second cells whose first
modulus flop takes m from its own stage, and a CML-to-CMOS buffer whose
low-threshold inverters sit behind source followers, so the tank's load is
unchanged (Olovar divider chain, sections 3 and 4). It clocks at the
slow-cold crossing (ss, -40 C, 1.71 V), where the first buffer gave no
clock, and counts right at 1.2 times the top band there and at ss_hot. Its
buffer draws about 2 mW more than the first one.

The margins that are thinnest are bandwidth_low at ff_cold (2.3%) and
frac_spur at ff_cold (0.7 dB). bandwidth_low at ff_cold and peaking fail
once the tuning path's transfer and the pump's in-loop charge are used
(design review, DR-26 and DR-28), and are open. model_agreement misses at
tt and ff_cold (open list).
The logic bench's plant carries each group's measured curve at each corner
(make group-table). Every cold start from 29.2 to 30.6 in steps of 0.1 locks
on the band nearest its target at tt, ss_hot and ff_cold, and four miss the
group check at ss_hot and ff_cold, because the group select takes a fixed
gain step a unit (open list, logic_bench and gain_at_lock).

Band and group are calibrated once and then held, while the tank moves by
-258 ppm per degree at fixed codes at tt, so the loop holds lock while the
die stays within about 27 C below and 33 C above the temperature at which
it calibrated (worst over tt, ss_hot and ff_cold; oscillator note, section
4.3). A temperature change during standby adds 10 to 12 mV a degree to the
restore error, so relock within 5 us from the loop's close holds for a
change of at most about 1.3 C (0.4 C with the worst restore error), and
from the exit request relock misses 5 us even with no change. Both are open
(held_codes_drift, relock_from_exit).

Three planted faults are caught in the same run, each on a patched copy of
the tree and each judged on a row at one corner, so that its rerun is one
bench: the range-extension gate fed from the wrong cell fails
divider_speed_margin_slow_cold (the chain's count wrong at 4.017 GHz,
margin -100%), a calibration that keeps the band with the larger error,
after the search and in the recount, fails logic_search (both cold starts), and the pump's output mirror
at half width fails bandwidth_low_tt (0.422 MHz).

The corners' crossings (slow and cold, fast and hot at low supply, and the
passives against the transistors) were run once outside CI for the bias,
oscillator, pump and divider benches (corner crossings note), the divider
again with the reworked cells, which count every modulus right at all four.
The reworked DAC holds the restore error at 1.9 mV at the slow-cold
crossing, the row restore_error_slow_cold.

Three plots are committed: doc/plots/tuning_tt.png (the tuning curves of the
whole oscillator sweep, make vco-table at tt), doc/plots/lock_tt.png (the
loop bench's settling run) and doc/plots/noise_tt.png (the model's output
phase noise by source). `make plots` draws them again from fresh runs at tt.

That run of `make check` took 37.8 minutes on 8 cores and 211.7 CPU-minutes
(209.2 user, 2.4 system) on an otherwise idle machine, over the 192
CPU-minutes that architecture section 9 allows the parts built so far. Each
bench keeps one simulation going, so signoff's 8 workers never run more
simulations than there are cores (failure note check-cpu-oversubscribed).
The CPU time of each bench, from the cpu_s that each run printed, is given
in the following table in CPU-minutes for all of its runs, against its line
of the budget table.

| Bench | Runs | CPU-minutes | Budget |
|---|---|---|---|
| vco, vco_drift | 3 corners and the two range crossings, and the held codes at tt | 12.8 | 14 |
| pump | 3 corners, 5 samples, slow-cold row | 22.3 | 20 |
| model | 3 corners, 5 samples | 38.0 | 22 |
| loop | 3 corners | 54.6 | 42 |
| divider, divider_speed | 3 corners, speed rows at ss_hot and the slow-cold crossing | 65.1 | 78 |
| logic, logic_search, reset | 1 each | 6.4 | 4 |
| planted faults | 3, one corner each | 11.5 | 10 |

Against the 187.2 CPU-minutes of the clean-clone run of ad7ecfa, the
divider benches are unchanged (65.1 against 64.9), and the rise is in the
oscillator's rows added since (the held codes and the two range crossings,
7.5), the logic bench's cold starts over the whole ratio range (4.1), the
planted faults (4.3), the loop and model benches (7.8) and the pump
bench (0.4). The model, loop and pump benches stand over their
lines, and the divider bench cannot fit its own at 50 steps a period with
the loads on its outputs: every modulus from 16 to 63 once and the
modulator's judged cycles are about 707 ns of circuit time a corner, about
42 CPU-minutes for the three corners before any start-up (failure note
divider-bench-runtime). The budget stands open (check_cpu_time).

## 3. Use

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with
NumPy, SciPy, pytest and cocotb (and matplotlib for `make plots`), and the
sky130A kit under `$PDK_ROOT`, which must be set.

The Python packages are pinned in requirements.txt and live in a virtual
environment, because a distribution's own python3 refuses `pip install`. The
environment is set up from the repository's root as follows (on Debian,
`apt-get install python3-venv` first where `python3 -m venv` is missing):

```
python3 -m venv .venv
. .venv/bin/activate
python3 -m pip install -r requirements.txt
export PDK_ROOT=/path/to/the/kits
make lock
```

`make plots` also needs matplotlib, which make check does not use:
`python3 -m pip install -r requirements-plots.txt` adds it to the same
environment.

The benches that `signoff` starts call `python3` from PATH, so the
environment must stand first on PATH (activate does that). `.ci/run` does
the same: it installs make, patch, Icarus and python3-venv from Debian's
packages where they are missing, makes `.venv`, installs requirements.txt
into it, puts it first on PATH and runs `make check`.

The make targets are given in the following table.

| Command | What it does |
|---|---|
| `make` or `make cosim` | the modulator's co-simulation image for ngspice's d_cosim |
| `make cosim-example` | a short d_cosim deck at tt, checked by tb/cosim_check.py |
| `make rtl-test` | the modulator's RTL against its Python reference |
| `make test` | pytest (measurement scripts, model, logic report, benches' plumbing) |
| `make records` | the bias and behavioural loop reference benches at every corner, which no row judges (not in make check) |
| `make signoff` | `signoff run` whole on every configuration in signoff/ on every core (SIGNOFF_JOBS), then the open list |
| `make check` | test and signoff, then the whole run's wall and CPU time: the test command that CI runs |
| `make lock` | the closed loop at the typical corner (the loop bench through `signoff sim`); exits 0 when the loop locks and prints the rows still open |
| `make plots` | the three datasheet plots, from fresh runs at tt |
| `make crossings` | each block's bench at the corners' crossings, outside CI |
| `make divider-full` | the full divider bench at every corner, a recorded sweep outside CI |
| `make vco-table` | the whole oscillator sweep (bench vco_full) at every corner: gain table, tuning curves, pushing, tail margin and common mode, a recorded sweep outside CI |
| `make clean` | removes build/ |

`signoff` is the project's sign-off, and only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every
failure on the open list, signoff/pending, which `make check` prints.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| cells/top/ | oscillator with its coil, divider chain, detector and pump core, whole analog loop |
| benches/ | ngspice decks, the corner script (`corner.py`) and the command benches |
| rtl/ | the logic and the modulator in SystemVerilog |
| tb/ | the logic bench with its plant, the reset test, the modulator's Icarus bench and co-simulation check |
| model/ | the phase-domain model: filter and loop gain, calibration, noise, spurs, relock, stepping, modulator |
| measure/ | waveform measurements and the benches' post scripts |
| tests/ | pytest, with tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits and the open list |
| doc/ | block notes, design review table, failure notes, and the plots with their generator (doc/plots/draw.py) |

## 5. References

The oscillator's technique follows "A low-phase-noise LC-VCO with an
enhanced-Q varactor for use in a high-sensitivity GNSS receiver" (sections
2.2 and 2.3). Band switching and switch sizing follow "Wideband CMOS LC VCO
design and phase noise analysis" (a title in translation).
