# Static cell too slow to toggle at ss_hot

With all moduli bits low the chain gave 18 for 16 at ss_hot (quick deck, fixed modulus, 3.2 GHz). The second cell held q low for an extra period of fo0 because its toggle loop did not close in 625 ps: clock to q took 300 ps, the three series pfets of the old dq gate (extb, q and m or pl) took 250 ps and the minimum master gate another 100 ps, so the master latch sampled dq at 1.1 V and its keeper pulled it back. dq is now a single nor2 of q and a swallow term s that settles a period earlier, the master and slave gates are 0.84 um, and the modulus flop takes a single aoi21 and stores m at its first slave node. The same quick deck then gave 16.
