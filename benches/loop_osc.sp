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
xcpin ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pump's bias diode

* ---- control voltage through the filter's impedance
vctrl vctrl_set 0 @VCTRL@
rctrl vctrl_set vctrl 40k

.ic v(outp)=0.9 v(outn)=0.5 v(vctrl)=@VCTRL@
.options method=trap reltol=1e-4

.control
set num_threads=1
tran 4p 16n 0 4p
wrdata osc.txt v(outp) v(outn)
.endc
.end
