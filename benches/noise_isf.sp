olovar noise bench: oscillator charge kicks for the impulse sensitivity
* ==============================================================================
* noise_isf.sp                   charge kicks into one of two oscillators
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/top/oscillator.spice

@RIG@

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Reference copy and kicked copy
* ------------------------------------------------------------------------------
* Both copies share every time step, so the numerical error of the crossing
* times cancels in their difference. The free run that finds the period
* has the reference copy alone.
xref  vdd outp_ref  outn_ref  vctrl_ref  c1_ref  noise_rig
.ic v(c1_ref)=@VCTRL@ v(vctrl_ref)=@VCTRL@
@KICKED@
.options method=trap reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
save @VECTORS@
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata isf.txt @VECTORS@
.endc
.end
