# Only one Icarus d_cosim instance per ngspice run

A deck with two d_cosim instances of the modulator (one per ratio) stopped with "This VVP simulation has already run and can not be reused" and a segmentation fault (`make cosim-example`, first version). libvvp holds one simulation per process. The co-simulation wrapper now takes two ratio words from plusargs and a select input, and the word is taken while rst_n is low, so a single instance runs N = 30.5 + 2^-12 and N = 30.6 one after the other from reset in one transient.
