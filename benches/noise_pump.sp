olovar noise bench: pump output current noise in its two steady states
* ==============================================================================
* noise_pump.sp                  pump current noise, up steered and idle
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/top/oscillator.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias and its consumers
* ------------------------------------------------------------------------------
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl vdd 0 0 0 0 0 0 vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f ; TSPC cell and 33 fF of gate input, est.

* ------------------------------------------------------------------------------
* Pump under test
* ------------------------------------------------------------------------------
* Static levels go through 1 kOhm, the output resistance of a small kit driver.
vup_s  up_s  0 dc 0
vupb_s upb_s 0 dc {vdd}
rs_up  up_s  up  1k
rs_upb upb_s upb 1k
rs_dn  0     dn  1k
rs_dnb vdd   dnb 1k
xcp vdd 0 up upb dn dnb ib_cp vdd 0 hold pump_out hold cp
cw_pump_out pump_out 0 10f ; est. wire

* ------------------------------------------------------------------------------
* Holds and probe
* ------------------------------------------------------------------------------
* The output, the preset port and vctrl sit at the lock voltage. The output's
* hold is behind an inductor that is open at every noise frequency, so the
* probe reads the pump's short-circuit noise current.
vhold hold 0 dc @VCTRL@
lhold hold pump_out @HOLD@
rvctrl hold vctrl 1k ; the filter's output resistance
iprobe 0 pump_out dc 0 ac 1
@NODESET@

.control
set num_threads=1
set wr_singlescale
alter vup_s dc = @VDD@
alter vupb_s dc = 0
noise v(pump_out) iprobe dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata pump_on.txt inoise_spectrum
destroy all
alter vup_s dc = 0
alter vupb_s dc = @VDD@
noise v(pump_out) iprobe dec @POINTS@ @FSTART@ @FSTOP@
setplot previous
wrdata pump_idle.txt inoise_spectrum
.endc
.end
