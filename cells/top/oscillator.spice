* ==============================================================================
* oscillator.spice             LC oscillator with its coil model
* ==============================================================================

.subckt oscillator vdd vss vctrl band3 band2 band1 band0 grp2 grp1 grp0
+ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail en outp outn

* ------------------------------------------------------------------------------
* Coil, differential pi model
* ------------------------------------------------------------------------------
* 1.0 nH with Q of 10 at 3 GHz
lcoil  outp  coilm 1.0n
rcoil  coilm outn  1.885
ccoilp outp  vss   40f ; est. coil end capacitance
ccoiln outn  vss   40f ; est. coil end capacitance

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xcore vdd vss outp outn ib_tail en vco_core
xvar  outp outn vctrl vb_var1 vb_var0 vss varactor_core
xsvar outp outn vctrl vb_var3 vb_var2 grp2 grp1 grp0 vdd vss svar
xbank outp outn band3 band2 band1 band0 vdd vss mim_bank

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
cw_outp  outp  vss 30f ; est. wire
cw_outn  outn  vss 30f ; est. wire
cw_vctrl vctrl vss 20f ; est. wire

.ends oscillator
