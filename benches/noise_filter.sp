olovar noise bench: loop filter and varactor well noise as the oscillator sees it
* ==============================================================================
* noise_filter.sp                filter and isolation resistor noise at vctrl
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/top/oscillator.spice

@RIG@

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Filter between the idle pump and the oscillator
* ------------------------------------------------------------------------------
* The pump is disabled, so its output switch and bleed are off and the
* filter's input is open.
xrig vdd outp outn vctrl c1 noise_rig

* ------------------------------------------------------------------------------
* Hold and read-out
* ------------------------------------------------------------------------------
* C1 is held at the lock voltage behind an inductor that is open at every
* noise frequency. The read-out sums the tuning wells' voltages, each
* weighted by its share of the oscillator's gain, and draws no current.
vhold hold 0 dc @VCTRL@ ac 1
lhold hold c1 @HOLD@
bweighted weighted 0 v = @WEIGHTED@
@NODESET@

.control
set num_threads=1
set wr_singlescale
noise v(weighted) vhold dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata filter.txt onoise_spectrum
destroy all
noise v(vctrl) vhold dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata vctrl.txt onoise_spectrum
.endc
.end
