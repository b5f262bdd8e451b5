# Plusargs read into array elements left the modulus unknown

The wrapper first read its ratio words with `$value$plusargs` into elements of an integer array. Icarus reports this as an error at run time ("second argument must be a variable, found a vpiMemoryWord") but the simulation carries on, so the modulus stayed unknown and every modulus line sat at 0 V. `tb/cosim_check.py` counted 60 errors out of 60 at each ratio. The words are now read into scalar integers, and the wrapper stops with `$fatal` on a missing or out-of-range word.
