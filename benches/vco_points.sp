olovar vco bench: oscillator points
* ==============================================================================
* vco_points.sp                  oscillator points for one worker
* ==============================================================================
.include @HEADER@
@TEMPERATURE@
.include @NETLIST@
.include @ROOT@/cells/top/oscillator.spice

* reltol 2e-3 moves a point's frequency by under 0.1 MHz and saves a fifth of the time
.option method=trap klu reltol=2e-3
.param vc=0.85 b3=1 b2=0 b1=0 b0=0 g2=0 g1=0 g0=0 on=1 acd=1 acv=0 vsup=@VDD@

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd  vdd 0 {vsup}
vss  vss 0 0
ven  en  0 {vsup}
vosc en_osc 0 {on*vsup}
xbias vdd vss en ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias

* pump as the load of ib_cp, disabled and parked on the control source
xcp vdd vss vss vdd vss vdd ib_cp vss vss vct vct vct cp

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* vctrl through the filter's output resistance
vctl  vct   0 {vc}
rctl  vct   vctrl 1k
vb3   band3 0 {b3*vsup}
vb2   band2 0 {b2*vsup}
vb1   band1 0 {b1*vsup}
vb0   band0 0 {b0*vsup}
vg2   grp2  0 {g2*vsup}
vg1   grp1  0 {g1*vsup}
vg0   grp0  0 {g0*vsup}

* ------------------------------------------------------------------------------
* Oscillator and its load
* ------------------------------------------------------------------------------
vcore vdd vdd_osc 0
xosc vdd_osc vss vctrl band3 band2 band1 band0 grp2 grp1 grp0
+ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail en_osc outp outn oscillator
* next stage: the CML buffer, its clock loaded by the divider's first cell and the gate
xcml vdd vss outp outn ib_cml vdd clk cml2cmos
cclk clk vss 50f ; TSPC cell and 33 fF of gate input, est.

* Start-up kick: 12 mA for 0.25 ns across the tank, about half the final swing.
* The circuit is symmetric and noiseless, so it would sit at its balance point
* without one.
ikick outn outp pulse(0 12m 0.1n 20p 20p 0.25n 1)

* Small-signal probes, open at dc: across the tank and into vctrl
iac outn outp dc 0 ac {acd}
ivc vss  vctrl dc 0 ac {acv}

.control
set num_threads=1
save v(outp) v(outn) v(vctrl) v(vdd) i(vcore) v(xosc.xcore.ptail) @TAIL@[vdsat]
@STEPS@
.endc
.end
