olovar divider bench: the oscillator at its top band, for the tank's drive and the speed margin
* ==============================================================================
* divider.sp                     tank point of the divider bench
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice
.option method=trap reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and oscillator
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vctrl  vctrl  0  @VCTRL@

xbias  vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc   vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator

* The pump's input devices on ib_cp, drains tied to their sources
xpbias ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp
xpup   vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; as in cp
xpmir  vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp
xpmc   vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp
xptp   vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; as in cp

* ------------------------------------------------------------------------------
* Tank load
* ------------------------------------------------------------------------------
xbuf   vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk   clk 0 70f ; two TSPC cells' clock, the gate and wire

.ic v(outp)=0.9 v(outn)=0.5
.control
set num_threads=1
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran @TSTEP@p @TSTOP@n 0 @TSTEP@p
wrdata osc.txt v(outp) v(outn)
.endc
.end
