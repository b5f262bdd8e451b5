# varactor_core: gain falls at the top of vctrl at ss_hot

The pfet_01v8 unit with source, drain and well tied has a C-V curve shaped like a U (inversion below about -0.8 V of gate-to-well voltage, a minimum near -0.4 V, accumulation above). Tuning uses the accumulation side only, which is about 0.8 V wide, so two series units with offset biases can linearise it only in part. With the units biased at 0.9 and 1.125 V the gain at tt fell from 139 MHz/V in the middle of vctrl to 37 MHz/V at the top.

Raising the biases and widening their offset (vb_var0 at 24/40 of vdd, vb_var1 at 33/40) brought the tt gain to 76 and 67 MHz/V over 0.5 to 0.9 V and 0.9 to 1.3 V in band 6. At ss_hot the curve still bends, because the accumulation edge moves with temperature while the biases follow vdd. In band 3, where ss_hot locks at 3.05 GHz, group 0 gives 85 MHz/V over 0.5 to 0.9 V and 45 MHz/V over 0.9 to 1.3 V. This is not fixed, and the gain-at-lock target of 80 MHz/V within 10% is not met over the whole of vctrl at ss_hot. Moving the switched units' gate bias to 29/40 of vdd made their steps more even, but the group code cannot flatten the core's own curve. The runs that showed it were band 6 sweeps at tt and band 3 sweeps at ss_hot in a scratch folder, then the vco bench at each corner.
