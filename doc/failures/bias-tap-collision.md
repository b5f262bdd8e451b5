# bias: two varactor biases on one string tap

When the string taps were moved, vb_var0 and vb_var2 were both put on tap 20. The netlist generator kept one name per tap, so vb_var0 was left unconnected and the core varactor gates floated. The oscillator then tuned downwards from vctrl 0.4 to 1.0 V and upwards above it.

Every vb_var output now has its own tap (vb_var0 on 20, vb_var1 on 25, vb_var2 on 22, vb_var3 on 32, vref on 21), and the bias bench prints all four voltages so a missing tap shows as a wrong value. The run that showed it was a band 8 sweep of the oscillator at tt, with an ac run of varactor_core that gave a non-monotonic C-V curve.
