olovar noise bench: oscillator device noise with the tank held at points of its cycle
* ==============================================================================
* noise_osc.sp                   device noise across the held tank
* ==============================================================================
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Oscillator blocks without the coil
* ------------------------------------------------------------------------------
* The blocks and capacitances of cells/top/oscillator.spice less the coil,
* whose DC path would short the held tank. The coil's loss is added to the
* result as its own white noise.
xcore vdd 0 outp outn ib_tail vdd vco_core
xvar  outp outn vctrl vb_var1 vb_var0 0 varactor_core
xsvar outp outn vctrl vb_var3 vb_var2 @GROUP@ vdd 0 svar
xbank outp outn @BAND@ vdd 0 mim_bank
ccoilp outp 0 40f ; est. coil end capacitance
ccoiln outn 0 40f ; est. coil end capacitance
cw_outp  outp  0 30f ; est. wire
cw_outn  outn  0 30f ; est. wire
cw_vctrl vctrl 0 20f ; est. wire

* ------------------------------------------------------------------------------
* Bias, next stages and filter, as in the kick run
* ------------------------------------------------------------------------------
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f ; TSPC cell and 33 fF of gate input, est.
xcp   vdd 0 0 vdd 0 vdd ib_cp 0 0 c1 pump_out c1 cp
xlf   pump_out c1 vctrl 0 loop_filter

* ------------------------------------------------------------------------------
* Holds and probe
* ------------------------------------------------------------------------------
* Each hold is a DC source behind an inductor that is open at every noise
* frequency, so it sets the bias point without loading the tank.
vholdp holdp 0 dc 0.6
lholdp holdp outp @HOLD@
vholdn holdn 0 dc 0.6
lholdn holdn outn @HOLD@
vholdc holdc 0 dc @VCTRL@
lholdc holdc c1 @HOLD@
iprobe outn outp dc 0 ac 1
@NODESET@

.control
set num_threads=1
set wr_singlescale
@SWEEP@
.endc
.end
