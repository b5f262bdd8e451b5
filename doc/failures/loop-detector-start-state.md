# Loop settled one reference cycle off at start

The first settling run started with the detector enabled from time zero. The divider model's output sat high at the operating point, so the down flip-flop of the detector started set. The first reference edge then reset both flip-flops and every later comparison paired each divider edge with the next reference edge. The loop pulled vctrl from 0.97 V down to 0.24 V, slipped a cycle and only then settled (scratch settling run at tt, 300 reference cycles).

The detector is now held reset by its enable and released on the first falling reference edge, as the sequencer does at cold start and exit. The settling and transistor runs of the loop bench both enable it that way.
