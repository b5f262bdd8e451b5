# Loop deck lost its operating point at ff_cold (open)

The reworked buffer and TSPC cells described here are not in the tree: the committed cells converge at every corner, and the rework waits on this fault (open list, divider bench).

With the low-threshold buffer and the two TSPC cells, the whole-loop transistor deck finds no operating point at ff_cold. Plain Newton, gmin stepping and source stepping all fail, ngspice falls back to a transient operating point that drops the initial conditions, and vctrl starts at 0.4064 V against the 0.921 V set, so the loop bench stops at its initial-condition check (`signoff sim signoff/olovar.toml loop --corner ff_cold --out build/try/loop_ff`). The committed cells give an operating point at the same corner through source stepping.

## Cause

At the operating point the oscillator does not swing. Each side of the buffer is an inverter held at its own threshold by its feedback resistor, and the second inverter of each side, with the same threshold, sits at its switching point too, so a2 and b2 rest at 0.858 V and clk is set by the offsets of the four output inverters (0 V at ff_cold). In the TSPC cells q, qf and m float while the clock is low, and xq, yq, xm and ym float while it is high and their pull-down is off. In the transient operating point the first cell's m rests at 0.54 V and q of the second cell at 0.62 V.

Neither half fails alone. Hand runs of the ff_cold deck, with the transient cut to 30 ps, showed the following (`ngspice -b deck.sp` in a copy of the tran_free folder, SPICE_USERINIT_DIR set to the run's spice folder, about 40 s a run).

| Case | Operating point |
|---|---|
| cells as they stand | fails |
| buffer removed, clk held at 0 V by a source | source stepping passes |
| divider removed (div and mod0 on 1 MOhm) | fails |
| divider removed, b2 or gb pulled low by an always-on nfet | source stepping passes |
| divider clocked from a 0 V source, buffer driving only the gate | fails |
| as above, with b2 pulled to 0.17 V by a 0.42/0.15 nfet | fails, although buffer and divider share no node |
| b2 pulled by an always-on nfet of 0.42/2 (b2 at 0.42 V) or 0.42/0.15 (0.17 V) | fails |
| gb pulled toward ground by a 0.42/8 nfet gated by en (b1 230 mV above gb, b2 at 0.06 V) | source stepping passes |
| gb pulled by a res_xhigh_po_0p35 of 50, 100 or 200 um to vdc, or of 100 um to ground | fails |
| the buffer's four first inverters in standard devices, or its cross-coupled pair removed | fails |
| keepers on all seven dynamic nodes of the TSPC cell, buffer unchanged | source stepping passes |
| the same keepers with b2 pulled by a 0.42/0.15 nfet | source stepping passes |
| the same keepers with gb pulled by a 100 um res_xhigh_po_0p35 to vdc | fails |

With `set ngdebug`, the case with b2 pulled and the divider on a 0 V source reports a singular KLU matrix at the start of every stepping method, and its source stepping folds at 26.1% of the supply (0.49 V). Buffer and divider fail together there although they share no node but the supply, which points to the deck's total of nodes with no defined level rather than to one loop of the circuit.

## Buffer idle offset

The idle offset that gives an operating point (the 0.42/8 nfet on gb) costs the duty cycle, because the feedback resistor sets the mean of b1 equal to gb plus the offset, and any offset at idle is also there while the buffer runs. In a run of the bench's tank deck at ss_hot and the top band (3.157 GHz), clk's duty cycle fell from 0.468 to 0.377, and the divider bench at ss_hot (`signoff sim signoff/olovar.toml divider --corner ss_hot --out build/try/div_sh`) gave no count error at the top band but an fmax of 3.2 GHz, a margin of 1.4% against the 30% of the cells as they stand (Olovar divider chain, section 4), with errors at 3.788, 4.104 and 4.420 GHz. The loop bench with the offset found the operating point at ff_cold and was stopped during its later runs (`--out build/try/loop_ff2`). The offset was removed.

## Keepers

The keepers tried were the clock gate's (pfet 0.42/1, nfet 0.42/2): inverters from fo onto q and qf, from mb onto m, from q onto yq and from m onto ym, and pfets from yq onto xq and from ym onto xm. With them the loop bench passed at all three corners. The results are given in the following table (`signoff sim signoff/olovar.toml loop --corner ff_cold --out build/try/loop_ff3` and `signoff sim signoff/olovar.toml loop --corner tt,ss_hot -j 2 --out build/try/loop_ts`, OLOVAR_JOBS=1).

| Corner | Operating point of tran_free | vlock (V) | Free run (GHz) | Locked | Count errors | Power (mW) | Model agreement (%) |
|---|---|---|---|---|---|---|---|
| ff_cold | source stepping | 0.921 | 3.0504 | 1 | 0 | 25.22 | 3.074 |
| tt | gmin stepping | 0.954 | 3.0505 | 1 | 0 | 20.46 | 11.293 |
| ss_hot | gmin stepping | 0.704 | 3.0480 | 1 | 0 | 16.90 | 11.285 |

The same cells broke the divider at ss_hot. The divider bench (`signoff sim signoff/olovar.toml divider --corner ss_hot --out build/try/div_sh2`) gave no value, because mod0 never left the chain ("0 source releases found"). A hand run of its first moduli deck, cut to 40 ns, showed why: the first cell's m rose to only 1.21 V in its one-period pulse, so mb and the kit buffers never switched. The keeper gates add an estimated 10 fF each to m (the ym keeper), fo and q, and m's rise was already the critical path (failure note "First cell added two input periods after a swallow at 3.4 GHz"). The peak of m at 3.157 GHz and ss_hot in the same hand run is given in the following table.

| Keepers | Peak of m (V) | mod0 |
|---|---|---|
| none (cells as they stand) | 1.72 | toggles |
| all | 1.21 | stuck low |
| ym keeper 0.42/0.5 pfet and 0.42/1 nfet | 1.36 | toggles |
| ym keeper 0.42/0.5 pfet only | 1.46 | toggles |
| no ym keeper | 1.52 | toggles |

The set without the ym keeper still gives the ff_cold deck an operating point through source stepping (vctrl 0.921 V, hand run as above). Every variant keeps m well below its swing without keepers, so each would cost speed margin at ss_hot, and none was run through the divider bench. The keepers were taken out of the cell.

## State

No fix is in the cells, which are as they were before this round. Keepers on the TSPC cell's dynamic nodes give the loop deck an operating point at ff_cold, tt and ss_hot and pass the loop bench at all three, but the set tried stops the divider at ss_hot. A set that holds the stopped chain without loading m, fo and q is still to be found, for example keepers driven from the existing mb and fo copies instead of from m and q, or a reset that holds q and m low while the oscillator starts. The divider bench was not run at tt or ff_cold in this round.

Later the loop deck got the operating point at every corner from an initial charge on the seven TSPC nodes (both cells with q and m low, released at time zero), with no circuit element added, and the rework was committed with it. Its clean-clone run then missed bandwidth_low at ff_cold (0.658 MHz), because the reworked buffer loads the tank of the model's oscillator runs, so the rework was reverted (83af856). Its cells came back in the merge 17f805c, whose loop deck does not carry this charge yet, and were taken out of sign-off again in fab7cdb (open list, divider_bench).
