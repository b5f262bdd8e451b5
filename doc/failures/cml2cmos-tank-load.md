# cml2cmos: low-threshold inverters changed the load on the tank

The first low-threshold buffer (commit 680a64d) gave its first inverters pfet_01v8_lvt 6/0.35 and nfet_01v8_lvt 2/0.15, five times the gate area of the first cut's 2/0.15 and 1/0.15. Each hangs on a CML output through a 72 fF MIM capacitor, so the CML stage's load grew, and through the pair's gate-drain capacitance so did the conductance that each side of the tank sees. The buffer's input bench (`signoff sim signoff/olovar.toml buffer_input --corner tt,ss_hot,ff_cold`, small signal, with the buffer of commit 680a64d) gave 62.28, 55.84 and 70.06 uS a side at 3 GHz, against 60.27, 53.52 and 68.04 uS for the first cut, 2.0 to 2.3 uS or 3.0 to 4.3% more, with the capacitance 0.01 to 0.03 fF lower. With that buffer the model bench's least bandwidth at ff_cold fell from 0.718 to 0.658 MHz in a clean-clone run, and the buffer was taken out again. The bench has not separated the buffer's share of that fall from the rest of the same commit.

A first inverter kept at the first cut's gate area in low-threshold devices (pfet 1/0.35, nfet 1/0.15, second inverter 1.5 times larger) matched the admittance within 0.71 uS and 0.02 fF, but gave the buffer no clock at ss_hot or at ss and -40 C: its first inverter swung 0.55 V for 0.59 V in, and the cross-coupled pair held b2 between 0.02 and 0.56 V, below the output stage's threshold (divider speed check, `signoff sim signoff/olovar.toml divider_speed --corner ss_hot`, "0 source releases found" at both temperatures). A third inverter or a stronger second one either loaded the first inverter until its swing fell to 0.2 to 0.4 V or left the output's pulses too narrow to pass (scratch runs of the buffer alone at ss and -40 C and 3.8 GHz).

Fix: each CML output drives its side through a low-threshold source follower (nfet_01v8_lvt 1.5/0.15, 100 uA from the tail's mirror), and the inverters of commit 680a64d sit behind it. The CML stage then carries only the follower's gate. In the input bench the conductance a side is within 0.44 uS (0.75%) of the first cut small-signal and 0.26 uS (0.48%) with the tank's 0.55 V swing, and the capacitance within 0.10 fF (1.1%) and 0.044 fF (0.6%), at tt, ss_hot, ff_cold and the slow-cold crossing (Olovar divider chain, section 3.2), where the inverters on the CML outputs added 1.4 to 2.3 uS small-signal and 1.0 to 1.4 uS with the swing.
