# Loop deck lost its operating point at ff_cold (open in the loop deck)

With the low-threshold buffer and the two TSPC cells, the whole-loop transistor deck found no operating point at ff_cold. Plain Newton, gmin stepping and source stepping all failed, ngspice fell back to a transient operating point that drops the initial conditions, and vctrl started at 0.4064 V against the 0.921 V set, so the loop bench stopped at its initial-condition check (`OLOVAR_JOBS=2 signoff sim signoff/olovar.toml loop --corner ff_cold --samples 0 -j 1 --out build/try/loop_ff_base`). The previous cells gave an operating point at the same corner through source stepping.

## Cause

At the operating point the oscillator does not swing. Each side of the buffer is an inverter held at its own threshold by its feedback resistor, and the second inverter of each side, with the same threshold, sits at its switching point too, so a2 and b2 rest at 0.858 V and clk is set by the offsets of the four output inverters (0 V at ff_cold). With the clock low, q, qf and m of the first TSPC cell are driven by no device, and with fo0 high so are xq, yq and ym of the second. In the transient operating point the first cell's m rested at 0.54 V and its q at 0.42 V.

Hand runs of the ff_cold deck, with the transient cut to 30 ps, showed the following (`ngspice -b deck.sp` in a copy of the tran_free folder, SPICE_USERINIT_DIR set to the run's spice folder, about 40 s a run).

| Case | Operating point |
|---|---|
| cells as they stand | fails |
| buffer removed, clk held at 0 V by a source | source stepping passes |
| divider removed (div and mod0 on 1 MOhm) | fails |
| divider removed, b2 or gb pulled low by an always-on nfet | source stepping passes |
| divider clocked from a 0 V source, buffer driving only the gate | fails |
| gb pulled toward ground by a 0.42/8 nfet gated by en | source stepping passes |
| keepers on all seven dynamic nodes of the TSPC cell | source stepping passes |
| `.nodeset` on the buffer's a2, b2, c1 to c3 and clk and on the seven TSPC nodes | fails, transient operating point, vctrl 0.4064 V |
| `.nodeset` on the seven TSPC nodes only | fails, as above |
| `.ic` on the buffer's nodes and on the seven TSPC nodes | source stepping passes, vctrl 0.921 V |
| `.ic` on the seven TSPC nodes only, buffer free | source stepping passes, vctrl 0.921 V, a2 and b2 at 0.858 V |

With the TSPC nodes given, the buffer's idle point needs no help, so the dynamic nodes were what the solver could not place.

## Circuit fixes tried

An idle offset on the buffer (a 0.42/8 nfet on gb) gave the operating point but cut clk's duty cycle at ss_hot and 3.157 GHz from 0.468 to 0.377, and the divider bench at ss_hot gave an fmax of 3.2 GHz, a margin of 1.4% (`signoff sim signoff/olovar.toml divider --corner ss_hot --out build/try/div_sh`). It was removed.

Keepers of the clock gate's size (pfet 0.42/1, nfet 0.42/2) were tried: inverters from fo onto q and qf, from mb onto m, from q onto yq and from m onto ym, and pfets from yq onto xq and from ym onto xm. The loop bench then passed at all three corners (ff_cold: source stepping, locked, 0 count errors, model agreement 3.074%; tt and ss_hot: gmin stepping, locked, 0 count errors, 11.3%; `signoff sim signoff/olovar.toml loop --corner ff_cold --out build/try/loop_ff3` and `--corner tt,ss_hot -j 2 --out build/try/loop_ts`, OLOVAR_JOBS=1). The same keepers stopped the divider at ss_hot: in a hand run at 3.157 GHz the first cell's m rose to only 1.21 V in its one-period pulse, so mb and the kit buffers never switched and mod0 stayed low. The peak of m in that run is given in the following table.

| Keepers | Peak of m (V) | mod0 |
|---|---|---|
| none | 1.72 | toggles |
| all | 1.21 | stuck low |
| ym keeper 0.42/0.5 pfet and 0.42/1 nfet | 1.36 | toggles |
| ym keeper 0.42/0.5 pfet only | 1.46 | toggles |
| no ym keeper | 1.52 | toggles |

Every keeper set left m well below its swing without keepers, which is the chain's critical path (failure note "First cell added two input periods after a swallow at 3.4 GHz"), so none was kept.

## Fix

The loop deck gives the seven dynamic nodes an initial charge by `.ic`: q, qf and m of the first cell at 0 V, and of the second cell xq at 0 V, yq and ym at the supply and m at 0 V. This is a consistent stopped state (both cells with q and m low, fo0 high) and is released at time zero. No circuit element changes, and the cells and the divider bench are as before. The operating point is now found by source stepping at ff_cold. The loop bench's figures with this fix are given in the following table (`OLOVAR_JOBS=2 signoff sim signoff/olovar.toml loop --corner ff_cold --samples 0 -j 1 --out build/try/loop_ff_ic`, and `OLOVAR_JOBS=1 signoff sim signoff/olovar.toml loop --corner tt,ss_hot --samples 0 -j 2 --out build/try/loop_ts_ic`).

| Corner | Operating point of tran_free | vlock (V) | Free run (GHz) | Locked | Count errors | Power (mW) | Model agreement (%) |
|---|---|---|---|---|---|---|---|
| ff_cold | source stepping | 0.921 | 3.0504 | 1 | 0 of 10 | 24.85 | 19.32 |
| tt | dynamic gmin stepping | 0.954 | 3.0505 | 1 | 0 of 10 | 20.17 | 24.68 |
| ss_hot | dynamic gmin stepping | 0.704 | 3.0480 | 1 | 0 of 10 | 16.67 | 7.41 |

The operating point is fixed at every corner, and the loop locks with no count error at all three. The loop bench's model agreement misses its row (at most 20%) at tt, in this run and again in a run of tt alone (`OLOVAR_JOBS=1 signoff sim signoff/olovar.toml loop --corner tt --samples 0 -j 1 --out build/try/loop_tt_ic2`, 24.68%). The error is in the C1 step, which the transistor run gives as 3.69 mV against 4.17 mV with the committed cells. The cause is not the initial charge: the same deck with the second cell started with m high and ym low (`OLOVAR_JOBS=2 signoff sim signoff/olovar.toml loop --corner tt --samples 0 -j 1 --out build/try/loop_tt_alt`, in a copy of the tree with that `.ic` line) gave 24.6845% against 24.6838%, and the committed cells with the same bench gave 16.21% at tt (`OLOVAR_JOBS=1 signoff sim signoff/olovar.toml loop --corner tt --samples 0 -j 1 --out build/try/loop_tt_head`, in a copy of the committed tree). With the reworked cells the divider's edge falls 287 ps after the last clock edge at tt against 14 ps, the buffer draws 2 mW more, and the varactor wells start at 0.944 V against 0.981 V, and which of these moves the comparison was not found. That row stays open with the reworked cells.

In silicon the dynamic nodes take a level from leakage while the oscillator starts, and the first clock edges set them, so the charge given only stands in for that.

The model agreement at tt was later traced to the model's moduli, which were a cycle off for the earlier cells and right for these (failure note "Model stepped the transistor run with its moduli a cycle off"). With the moduli aligned the earlier cells give 29.3% and these 24.7%, so the miss is the model's, not the divider's.

## State

The `.ic` line is in the loop bench's transistor deck (`benches/loop_transistor.sp`) with the buffer behind source followers (failure note cml2cmos-tank-load). In the clean-clone run of `make check` on ad7ecfa the loop bench found its operating point at every corner (dynamic gmin stepping at tt and ss_hot, source stepping after gmin stepping failed at ff_cold), locked with 0 count errors at all three, and drew 20.43 mW at tt (18.20 with the first cells). Its model agreement was 31.8, 14.8 and 34.7% at tt, ss_hot and ff_cold, against 32.0, 10.2 and 31.3% with the first cells in the clean-clone run of b4c9733, and stays on the open list.
