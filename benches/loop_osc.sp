olovar loop bench: oscillator at one band, group and vctrl
* ==============================================================================
* loop_osc.sp                    oscillator frequency point for the loop fit
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

vdd vdd 0 {vdd}

* ---- bias and oscillator
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator

* ---- next stages
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f                 ; TSPC cell and 33 fF of gate input, est.
xcp   vdd 0 0 vdd 0 vdd ib_cp vdd 0 0 pump_out c1 cp

* ---- control voltage through the loop filter
* The filter's own C3 and R3 sit on vctrl, so the tank's ripple on vctrl is
* what it is in the loop. The pump's output is held at vctrl.
vout  pump_out 0 @VCTRL@
xlf   pump_out c1 vctrl 0 loop_filter

.ic v(outp)=0.9 v(outn)=0.5 v(vctrl)=@VCTRL@ v(c1)=@VCTRL@
.options method=trap reltol=1e-4

* The step must match the transistor run's. Trap slows an LC tank by about
* (w h)^2 / 12, 1100 ppm at 6 ps and 3 GHz, so a finer step here would put the
* fitted oscillator off the transistor loop by several hundred ppm.
.control
set num_threads=1
tran 6p 36n 0 6p
wrdata osc.txt v(outp) v(outn)
.endc
.end
