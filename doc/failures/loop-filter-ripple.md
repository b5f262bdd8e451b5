# Reference ripple and peaking with the varactors' isolation resistors

With the first-cut filter (C2 2 pF, R3 of five units or 39.7 kOhm, no capacitor of its own at out) the reference spur read -57.8 dBc at tt, and the ripple on out was 6.4 mV peak to peak. The varactor wells are fed from vctrl through about 32 kOhm of isolation resistors, so at 100 MHz out sees a mostly resistive load of about 7.5 kOhm and the R3 pole did little.

A 1.0 pF capacitor at out with R3 at three units brought the spur to -66.4 dBc, but an AC run of the oscillator wrapper showed that the same isolation resistors delay the well voltage by 6.5 degrees at 0.5 MHz. With the measured load in the loop calculation, that filter gave 2.14 dB of peaking at nominal loop gain and 2.43 dB at 1.25 times, over the 2 dB limit. The first cut itself gave 2.11 dB at 1.25 times on the same basis.

The filter now has C2 of 1.0 pF, R3 of one unit (7.9 kOhm) and a 2.0 pF capacitor at out, which puts the third pole near 10 MHz. The calculation gives 1.47 dB of peaking at nominal gain and 1.60 dB at 1.25 times, and the pump bench reads -59.3 dBc at tt. The runs were scratch decks at tt (a 20 uA source for the bias block in the first two) and the pump bench at tt.
