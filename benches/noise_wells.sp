olovar noise bench: frequency slope of each varactor well
* ==============================================================================
* noise_wells.sp                 oscillator copies with offset wells or vctrl
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/top/oscillator.spice

@RIG@

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------
* A small current into a well moves it through its isolation resistors.
@COPIES@

* The copies share every time step, so their frequency differences carry no
* step error, and the default tolerance avoids rejected steps at 50 steps a
* cycle.
.options method=trap klu

.control
set num_threads=1
set wr_singlescale
save @VECTORS@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata wells.txt @VECTORS@
.endc
.end
