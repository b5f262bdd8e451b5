# bias: pump current above five times ib_cp at ss_low_rc, -40 C

## Seen

Olovar corner crossings (section 3.3) gave the pump bench's Icp at ss_low_rc and -40 C as 149.2 uA (up current at 1.3 V 148.5 uA), 1.23 times five times the bias bench's ib_cp at the same crossing (24.2 uA). At the other three crossings the two agreed within 1.5%. The pump bench reads its currents at DC operating points, and the bias bench after a 6 us transient start, so a second operating point of the bias loop was suspected.

## Finding

The bias block has one operating point at this crossing, and the op, the DC sweeps and the transient start all reach it. The recorded 149.2 uA could not be reproduced, neither on the tree of commit 4c6cea2 nor on the committed tree of the time, and no design fault was found. The cell is unchanged.

The loop was checked in four ways at ss, low resistors and capacitors, 1.8 V, -40 C, with the bias loaded by the pump, oscillator core and buffer exactly as in the bias bench, and en driven from vdd through the bench's buffer, as in the pump bench.

1. Broken loop. The gates of xmref and xmcopy were driven from a source swept from 0 V to vdd in 5 mV steps, and the amplifier's output pg was left on its own loads. The returned pg falls monotonically from 1.80 V (gate at 0 V, x at 1.70 V, ib_cp 137 uA) to 0 V (gate above 0.55 V, no current), so it meets the driven gate once, at 0.42 V. There is no zero-current state, because the amplifier's tail is biased from a resistor and pulls pg low whenever the reference carries no current.
2. Closed loop op, from no nodeset and from nodesets at pg = 0 V with x = 1.7 V, at pg = vdd with x = 0 V, and at da = 1.2 V with tail = 0 V. Every op gives ib_cp = 24.184 uA.
3. DC sweep of vdd from 0 to 1.8 V and back in 10 mV steps. The two sweeps differ by less than 1e-4 uA at every point and end at 24.184 uA.
4. Transient with vdd ramped from 0 V in 10 ns, 2 us and 20 us. Each gives 24.184 uA from 29 to 30 us.

The same broken-loop map, op and sweeps were run at tt, ss_hot, ff_cold, ss_cold, ff_hot_low, and ss_low_rc and ff_high_rc at both -40 C and 125 C. Every map is monotonic with one crossing (pg from 0.37 to 0.71 V), every op agrees with its sweep, and no sweep shows hysteresis. The figures are given in the following table.

| Corner | pg at the crossing (V) | ib_cp, op and sweep (uA) |
|---|---|---|
| tt | 0.540 | 19.794 |
| ss_hot | 0.585 | 16.265 |
| ff_cold | 0.540 | 24.102 |
| ss_cold | 0.370 | 17.179 |
| ff_hot_low | 0.580 | 20.294 |
| ss_low_rc, -40 C | 0.420 | 24.184 |
| ss_low_rc, 125 C | 0.620 | 22.794 |
| ff_high_rc, -40 C | 0.495 | 17.185 |
| ff_high_rc, 125 C | 0.710 | 16.208 |

The pump bench itself was then rerun at the crossing, on the tree of commit 4c6cea2 and on the tree of commit dfbe475, whose cells, pump deck and pump bench script are those of the recorded run. Both give Icp = 119.5 uA, 0.988 times five times ib_cp, close to the ratio at ss_cold (0.987). The rerun on dfbe475 repeats the record's calibration (band 8, group 1, vlock 0.815 V, 65.9 MHz/V), detector reset (329 ps), restore error (5.86 mV) and leakage, but not the figures that scale with the pump current. Those are given in the following table.

| Figure | Record | Rerun, dfbe475 | Rerun, 4c6cea2 |
|---|---|---|---|
| icp_ua | 149.2 | 119.47 | 119.45 |
| iup_1v3_ua | 148.5 | 118.95 | 118.95 |
| mismatch_max_pct | 1.75 | 1.62 | 1.62 |
| ref_spur_dbc | -54.5 | -56.2 | -52.7 |
| vlock_v, kvco_mhz_per_v | 0.815, 65.9 | 0.815, 65.9 | 0.873, 92.7 |

The recorded up current and Icp are both 1.249 times the rerun's, which is what a 1.25 ratio anywhere in the path from the bias's ib_cp output to the pump's sources would give. Neither the bias nor the pump cell has changed since commit 0b4d564, and neither holds such a ratio. A likely source is the second bandwidth attempt, which widened the pump's output mirrors from five to 6.25 times ib_cp (failure note on the low bandwidth) and was taken back, but which run of the work tree held it cannot be shown now. The recorded figures were therefore not reproduced, and section 3.3 of Olovar corner crossings now carries the rerun.

## Runs

The bias bench at the crossing gives ib_cp 24.184 uA, ib_tail 120.80 uA, icp_r1_v 1.5452 and start_us 0.713:

    python3 benches/crossings.py
    signoff sim build/crossings/olovar_crossings.toml bias --corner ss_low_rc --at temp=-40 --samples 0 --out build/try/bias_slrc

The pump bench on the tree of commit 4c6cea2:

    signoff sim build/crossings/olovar_crossings.toml pump --corner ss_low_rc --at temp=-40 --samples 0 -j 1 --out build/try/pump_slrc_before

The pump bench on the tree of dfbe475, unpacked with `git archive dfbe475 | tar -x -C build/opstudy/tdfb` and run from that folder:

    python3 benches/crossings.py
    signoff sim build/crossings/olovar_crossings.toml pump --corner ss_low_rc --at temp=-40 --samples 0 -j 1 --out build/try/pump_slrc_dfb

The broken-loop maps, op runs, vdd sweeps and ramps were plain ngspice decks (`ngspice -b`) of the bias bench's circuit, with the corner's models, vdd and temperature placed as signoff places them and SPICE_USERINIT_DIR set to the spice folder of the bias run above.
