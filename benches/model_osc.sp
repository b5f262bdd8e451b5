olovar model bench: oscillator points at band, group and vctrl
* ==============================================================================
* model_osc.sp                   oscillator frequency points for the model
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice
.param vc=0.85 b3=1 b2=0 b1=0 b0=0 g2=0 g1=0 g0=0

vdd vdd 0 {vdd}

* ---- codes
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}
vg2 grp2  0 {g2*vdd}
vg1 grp1  0 {g1*vdd}
vg0 grp0  0 {g0*vdd}

* ---- bias and oscillator
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl band3 band2 band1 band0 grp2 grp1 grp0
+     vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator

* ---- next stages
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f                 ; TSPC cell and 33 fF of gate input, est.
xcpin ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; pump's bias diode

* ---- control voltage through the filter's output resistance
vctl  vctrl_set 0 {vc}
rctl  vctrl_set vctrl 1k

* Start-up kick of about half the final swing, as in the oscillator bench.
* The circuit is symmetric and noiseless, so it would sit at its balance
* point without one.
ikick outn outp pulse(0 12m 0.1n 20p 20p 0.25n 1)

.options method=trap klu reltol=2e-3
.save v(outp) v(outn)

* Each point runs 6 ns at 6.5 ps and keeps the last 3 ns.
.control
set num_threads=1
@POINTS@
.endc
.end
