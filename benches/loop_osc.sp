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
* The buffer drives the divider's first cell, dividing by two, and the open
* output gate. The rest of the chain runs at a quarter of the rate or less
* and loads only the first cell, so its input is kept as an estimate.
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
xdiv0 vdd 0 clk 0 0 fo0 mod0 div23_tspc
cfo0  fo0 0 5f                  ; second cell's clock input, est.
cmod0 mod0 0 20f                ; modulus register and clock buffers, est.
xgate vdd 0 clk vdd clk_out clk_gate
cw_clk clk 0 10f                ; est. wire, buffer to divider and gate
cload clk_out 0 200f            ; clock-tree root and wire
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
tran 6p 48n 0 6p
wrdata osc.txt v(outp) v(outn)
.endc
.end
