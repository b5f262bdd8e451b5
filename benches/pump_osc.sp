olovar pump bench: oscillator at one band, group and vctrl
* ==============================================================================
* pump_osc.sp                    oscillator point for the pump's calibration
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, oscillator and next stages
* ------------------------------------------------------------------------------
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f                 ; TSPC cell and 33 fF of gate input, est.
xcp   vdd 0 0 vdd 0 vdd ib_cp vdd 0 0 pump_out pump_out cp
vout  pump_out 0 @VCTRL@        ; pump idle, its output at vctrl as the filter holds it

* ------------------------------------------------------------------------------
* Control voltage through the filter's impedance
* ------------------------------------------------------------------------------
vctrl vctrl_set 0 @VCTRL@
rctrl vctrl_set vctrl 40k

.ic v(outp)=0.9 v(outn)=0.5 v(vctrl)=@VCTRL@
.options method=trap reltol=1e-4

.control
set num_threads=1
tran 4p @STOP@ 0 4p
wrdata osc.txt v(outp) v(outn)
.endc
.end
