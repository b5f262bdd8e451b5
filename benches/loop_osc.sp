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

* ---- control voltage on the loop filter, pump disabled
* As in the transistor free run: the filter floats from the lock voltage, so
* vctrl and the varactor wells follow the same start-up in both decks, and the
* window's own mean vctrl is the point's abscissa.
xcp   vdd 0 0 vdd 0 vdd ib_cp 0 0 0 pump_out c1 cp
xlf   pump_out c1 vctrl 0 loop_filter

* ---- start-up
* A differential kick leaves the tank's common mode where the operating point
* put it. A start from unequal initial voltages charges the coupling
* capacitors of the varactor gates unequally, and the gates take microseconds
* to recover through their bias resistors, which moved the window's frequency
* by over 1000 ppm.
ikick outn outp pwl(0 0 10p 1m 110p 1m 120p 0)
.ic v(vctrl)=@VCTRL@ v(c1)=@VCTRL@ v(pump_out)=@VCTRL@
.options method=trap reltol=1e-3 klu

.control
set num_threads=1
tran 6p @STOP@ 0 6p
wrdata osc.txt v(outp) v(outn) v(vctrl)
.endc
.end
