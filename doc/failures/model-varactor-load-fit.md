# Varactor load on vctrl does not fit one or two R-C branches

The oscillator seen from vctrl at tt (band 3, group 0) reads 4.45 pF at 10 kHz, 2.87 pF at 0.83 MHz and 0.35 pF at 28 MHz. The well isolation resistors are chains of poly units with their own capacitance to the substrate, and the varactor gates reach the bias string through further chains, so the load spreads its time constants over three decades. One series R-C branch beside a direct capacitance missed the admittance by over 6%, and two branches by 3.4% (rms, 10 kHz to 30 MHz) even after refining their time constants.

The model now fits three branches from 10 kHz to 30 MHz, where the loop has its gain, and judges the fit by the filter transimpedance that it gives against the transimpedance with the measured admittance itself. At tt that difference is 1.4% at most, against a 3% bound at which the bench stops. The runs were the model bench at tt and the same fit replayed on its load file.
