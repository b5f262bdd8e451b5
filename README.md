# Olovar

Olovar is a fractional-N clock generator for the clock tree of a system on
chip. It multiplies a 100 MHz reference to 2.92 to 3.06 GHz on SKY130 at
1.8 V (5% either way) from -40 to 125 C. A type-II charge-pump loop drives a
complementary cross-coupled LC oscillator whose gain is held steady across
its 16 bands by a switched varactor array, after the enhanced-Q varactor
oscillator for a GNSS receiver (see the references below). A MASH 1-1
modulator sets the ratio from 29.2 to 30.6. Every analog block is a
hand-written SPICE subcircuit on the kit's devices, simulated in ngspice, and
the modulator is SystemVerilog co-simulated in ngspice.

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

The results below come from `make check` on a clean clone of this revision
on 2026-12-21, whose last step is the whole sign-off run, `signoff run
signoff/olovar.toml`. It took 26 minutes on 8 cores and ended `SIGNOFF OPEN`:
every row that fails stands in signoff/pending with its reason, and the
planted divider fault was caught. Every figure is from the schematic:
transistor netlists with junction areas and estimated wire loads, no layout
extracted yet.

| Row | Limit | tt | ss_hot | ff_cold | Bench and run |
|---|---|---|---|---|---|
| range_low | at most 2.92 GHz | 2.805 | 2.704 | 2.889 | vco |
| range_high | at least 3.06 GHz | 3.265 | 3.177 | 3.328 | vco |
| band_overlap | at least 25% | 112.1 | 86.8 | 102.7 | vco, tank loaded by cml2cmos |
| ref_spur | at most -45 dBc | -59.3 | -64.9 | -55.1 | pump, oscillator gain from the same run |
| ref_spur_mismatch | at most -45 dBc | worst -59.1 of 5 samples | | | pump, fixed seeds at tt |
| power | at most 50 mW at tt | 18.6 | | | loop, transistor run, 200 fF load |
| lock_typical | 1 | 1 | | | loop, settling and transistor runs |
| lock_corners | 1 | 1 | 1 | 1 | loop, settling and transistor runs |
| divider_moduli | 0 | 0 | 0 | 0 | divider, 3.2 GHz from cml2cmos, 111 cycles with 9 crossings of 31/32 |
| bandwidth, peaking, jitter, frac_spur, relock | | open | open | open | model bench not built |
| standby_pulse | at least 45% | open | open | open | gate bench not built |
| model_agreement | at most 20% | open | open | open | model not built |
| logic and flow rows | | open | | | logic not built |
| phase_noise_stretch, jitter_stretch | stretch | not measured | | | model bench not built |

The loop bench locks in two runs (doc/loop_bench.rst). The settling run puts
the bias, PFD, pump and filter on transistors around the co-simulated
modulator and a phase-domain oscillator and divider fitted at the same corner.
The transistor run puts every block on transistors for ten reference cycles
from lock. The figures behind `locked` are given in the following table, from
the same whole run.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, group chosen from the measured gain | 6, 0 | 3, 1 | 8, 1 |
| lock voltage (V) | 0.823 | 0.813 | 0.674 |
| settling: final phase, divider after reference (ns) | 1.056 | 0.997 | 1.160 |
| settling: frequency error, last 300 cycles (ppm) | -10.4 | -7.5 | -7.0 |
| settling: time to 5% (us) | 2.29 | 1.95 | 2.91 |
| transistor run: count errors | 0 | 0 | 0 |
| transistor run: C1 step, divider 1.5 ns late (mV) | +5.85 | +3.50 | +8.04 |
| loop bench wall time (s) | 494 | 409 | 631 |

Figures that the benches print beside the rows are given in the following
table, from the same run, except the bias figures. No row judges the bias
bench or the behavioural loop reference (benches/loop_reference.sp), so
`make check` runs both with `signoff sim` at every corner for the record, and
the bias figures come from those runs.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| Icp * R1 / vdd (bias) | 0.858 | 0.863 | 0.856 | follows vdd alone |
| up/down mismatch, worst over 0.4 to 1.3 V (%) | 1.43 | 1.84 | 1.18 | 2 |
| up current at vctrl 1.3 V (uA) | 97.7 | 80.1 | 119.0 | held |
| disabled pump leakage (nA) | 0.001 | 0.053 | 0.0005 | |
| PFD reset pulse (ps) | 289 | 396 | 198 | 150 to 300, missed at ss_hot |
| oscillator gain per group at lock band, g0 to g3 (MHz/V) | 76, 90, 104, 118 | 66, 78, 91, 103 | 71, 84, 98, 111 | 80 within 10% |
| tank common mode (V) | 0.611 | 0.565 | 0.654 | |
| oscillator core current (mA) | 5.51 | 4.61 | 6.49 | |
| start-up loop gain | 4.29 | 3.11 | 6.48 | at least 3 at ss_hot |
| CML buffer, divider power (mW) | 3.14, 0.72 | 2.48, 0.66 | 3.90, 0.78 | |

Two plots are committed, both drawn by `make plots` (model/plots.py) from the
run folders of `signoff sim` at tt: doc/plots/tuning_tt.png, the tuning
curves from the vco bench, and doc/plots/lock_tt.png, the loop bench's
settling run.

Three design targets of the architecture are missed without a row failing:
the PFD's reset pulse at ss_hot, the 80 MHz/V gain within 10% over vctrl 0.5
to 1.3 V at the corners (the gain curve bends with temperature), and the
-60 dBc reference spur target at tt and ff_cold. Each is described in
doc/failures/ or in the notes of its block.

## 3. Use

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with
NumPy and pytest (and matplotlib for `make plots`), and the sky130A kit under
`$PDK_ROOT`. The specification
names SciPy too; nothing here imports it yet.

| Command | What it does |
|---|---|
| `make lock` | the closed loop at the typical corner (the loop bench through `signoff sim`) |
| `make check` | pytest, the bias and reference benches at every corner, then `signoff run` whole on every configuration in signoff/ and the open list |
| `make plots` | the two datasheet plots, from fresh runs at tt |

`signoff` is the project's sign-off, and only a run whose last line reads
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every
failure on the open list, signoff/pending, which `make check` prints.
`.ci/run` installs what the checks use and runs `make check`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file |
| cells/top/ | oscillator with its coil, divider chain, detector and pump core, whole analog loop |
| benches/ | ngspice decks and the corner script (`corner.py`) |
| rtl/ | the modulator in SystemVerilog |
| tb/ | the modulator's Icarus bench and co-simulation check |
| model/ | measurement scripts and the modulator's reference model |
| tests/ | pytest, with tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, its locked limits and the open list |
| doc/ | datasheet notes, design review table, failure notes and plots |

## 5. References

The oscillator's technique follows "A low-phase-noise LC-VCO with an
enhanced-Q varactor for use in a high-sensitivity GNSS receiver" (sections
2.2 and 2.3). Band switching and switch sizing follow "Wideband CMOS LC VCO
design and phase noise analysis" (a title in translation).
