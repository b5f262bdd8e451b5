# noise bench: pump noise read 30 times low

The first pump noise deck loaded the bias block with the oscillator wrapper and wrote its band code as `1 0 0 0`, which made the top band bit a floating node named 1 instead of vdd. The operating point still converged, but the pump's output noise at tt came out as 2.7e-23 A^2/Hz at 1 MHz with up steered to the output, about the thermal noise of the pump's own output devices. With the band bit tied to vdd the same deck gives 7.8e-22 A^2/Hz, and ngspice's per-device summary over 100 kHz to 1 MHz puts about three quarters of it in the bias block's mirror diode and its 1x copy that feeds ib_cp, which the pump multiplies by five.

The deck now takes its band code from a fixed string of vdd and 0, and every node of it is driven.
