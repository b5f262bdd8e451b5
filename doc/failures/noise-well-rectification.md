# noise bench: varactor wells do not sit at vctrl

The filter noise weights each varactor well's voltage noise by its share of the oscillator's gain. The shares come from copies of the oscillator run together, one with a small current into the core wells and one with vctrl stepped by 20 mV. The first check assumed that the wells sit at vctrl and that the sum of the wells' slopes equals the vctrl slope. At tt (band 6, group 0) the wells' slope was 70.8 MHz/V against 85.3 MHz/V from the vctrl step, and the check also assumed a falling frequency, so it stopped the run.

The run showed the wells 27 mV below vctrl, with a swing of 0.58 V peak-to-peak on each well, because the varactors rectify the tank swing through the isolation resistors. A vctrl step therefore moves the wells by more than the step. The check now predicts the frequency step from the wells' own moves in the stepped copy and requires it within 20% of the measured step, of either sign, and the shares are normalised to their sum so that noise on vctrl itself comes through at full weight.

The same rectified current sags vctrl by about 8 mV within the first 8 ns of these runs, because C1 supplies it through R1 and R3. The sag is common to both copies and changes no shift.
