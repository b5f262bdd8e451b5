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

RESULTS_TABLE

## 3. Use

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with
NumPy and pytest, and the sky130A kit under `$PDK_ROOT`. The specification
names SciPy too; nothing here imports it yet.

| Command | What it does |
|---|---|
| `make lock` | the closed loop at the typical corner (the loop bench through `signoff sim`) |
| `make check` | pytest, then `signoff run` whole on every configuration in signoff/, then the open list |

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
