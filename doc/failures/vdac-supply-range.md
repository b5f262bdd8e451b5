# vdac: top code short of 1.3 V at low supply

The string put tap k at vdd*(28+k)/126, so code 63 gave 1.30 V at 1.8 V but only 1.235 V at 1.71 V. A vctrl held above that, which the loop may reach anywhere in its 0.5 to 1.3 V range, could not be restored at the low supply. The pump bench's first record and restore run at ss_hot showed it, because its held voltages had to be scaled with the supply to stay inside the DAC's range (the top one was 1.218 V).

The string now holds 24 units below tap 0, 63 between the taps and 27 above, with the half unit of the record's rounding, so tap k is vdd*(24.5+k)/114.5. Codes 0 to 63 span 0.404 to 1.307 V at the worst supplies. The step grows from 14.2 to 15.7 mV at 1.8 V, which raises the rounding bound to 8.3 mV at 1.89 V. The logic's DAC codes for the cold-start preset and the gain points follow the new taps.
