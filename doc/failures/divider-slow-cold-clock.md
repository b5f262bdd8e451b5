# No divider clock at the slow-cold crossing

At ss, -40 C and 1.71 V the CML-to-CMOS buffer's output stayed at a rail for the whole of every divider bench run: at vdd with a 3.2 GHz tank drive (run n306) and at ground from 3.4 to 3.8 GHz (runs speed3400 to speed3800). The chain was never clocked, mod0 never rose, and the bench stopped because the word source was never released. The buffer drew about 1 mA throughout, against about 1.8 mA at tt. The tank drive is the one used at every corner (0.55 V a side at 0.62 V through 300 Ohm), and the buffer's input is coupled through MIM capacitors, so the tank's common mode does not reach it. The oscillator itself runs at this crossing (3.35 GHz in band 0 at vctrl 1.3 V). The cause inside the buffer has not been found, and the buffer is not part of the divider. Until it is, divider_moduli cannot be shown at this crossing.
