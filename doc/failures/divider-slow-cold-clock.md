# No divider clock at the slow-cold crossing

At ss, -40 C and 1.71 V the CML-to-CMOS buffer's output stayed at a rail for the whole of every divider bench run, and the chain was never clocked. The buffer alone with a 3.2 GHz drive of 0.52 V a side showed why: the CML stage swung 0.59 V a side and the coupled inputs 0.55 V, but the first, self-biased inverter gave back only 0.45 V, a gain of 0.54 at 3.2 GHz. At its threshold of 0.77 V the standard nfet and pfet had so little overdrive (their thresholds add up to nearly the supply at ss and -40 C) that it ran on 5 uA. The second inverters then lost to the cross-coupled pair, which held a2 high and b2 low.

Fix: both inverters of each side are now low-threshold devices of the same sizes (pfet_01v8_lvt 6/0.35, nfet_01v8_lvt 2/0.15), and the second slices the first one's output at its own threshold. In the buffer's input bench (`signoff sim signoff/olovar.toml buffer_input --corner ss_hot --at temp=-40`) the first inverter's small-signal gain at 3 GHz is 2.56, against 0.35 before. Inverters of that size on the CML outputs would load the tank, so each side is driven through a source follower (failure note cml2cmos-tank-load). The nand2 with en and the output inverter lost a fifth of the duty cycle at ss and -40 C and 4 GHz, so the output is now four inverters with standby pull-downs on a2 and b2 (failure note divider-buffer-duty).
