* ==============================================================================
* noise_rig.sp                   oscillator with its bias, loads and filter
* ==============================================================================
* Rendered into the noise decks with their band and group.

* ------------------------------------------------------------------------------
* One oscillator with its bias, next stages and filter
* ------------------------------------------------------------------------------
* The pump is disabled, so its sources are parked and its output switch is off,
* and C1 holds vctrl from its initial condition. Every bias output still feeds
* its own consumer. The preset gates are off, and vset is tied to c1 so that
* their leakage cannot move C1.
.subckt noise_rig vdd outp outn vctrl c1
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f ; TSPC cell and 33 fF of gate input, est.
xcp   vdd 0 0 vdd 0 vdd ib_cp 0 0 c1 pump_out c1 cp
xlf   pump_out c1 vctrl 0 loop_filter

* Start-up kick of 12 mA for 0.25 ns, about half the final swing, because the
* noiseless circuit would otherwise rest at its balance point.
istart outn outp pulse(0 12m 0.1n 20p 20p 0.25n 1)
.ends noise_rig
