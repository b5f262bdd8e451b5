wrdata layouts for the measurement tests
* =============================================================================
* wrdata_case.sp                 source of the two wrdata test files
* =============================================================================
* Run with ngspice -b wrdata_case.sp from this folder to remake both files.
v1 a 0 sin(0.9 0.4 1e9)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 50p 1n
set wr_vecnames
wrdata wrdata_pairs.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b)
.endc
.end
