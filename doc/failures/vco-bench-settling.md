# vco bench: points measured before the amplitude settled

The first full sweep kicked the tank with 1 mA for 0.2 ns and measured from 4 to 7 ns. In the low bands the swing was still growing inside the window (0.74 V in the first half, 0.97 V in the second at band 11, vctrl 0.4 V), and the frequency moved by 0.3% across the window. The post script compares the frequency of the two halves of the window and stopped with an error, so no figure was printed.

The kick is now 12 mA for 0.25 ns across the tank, which starts the swing near half its final value, and each point runs 8 ns with the last 3.5 ns measured. A 30 ns run at band 13 showed the swing settled within 1% after 5 ns and the frequency then drifting by about 0.1 MHz/ns as the varactor bias nodes recover. The run that showed it was `signoff sim signoff/olovar.toml vco --corner tt`.
