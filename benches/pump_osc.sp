olovar pump bench: oscillator at one band and group, vctrl altered
* ==============================================================================
* pump_osc.sp                    oscillator points of one band and group
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, oscillator and next stages
* ------------------------------------------------------------------------------
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 50f                 ; TSPC cell and 33 fF of gate input, est.
xcp   vdd 0 0 vdd 0 vdd ib_cp vdd 0 0 pump_out pump_out cp
vout  pump_out 0 0              ; pump idle, its output at vctrl as the filter holds it

* ------------------------------------------------------------------------------
* Control voltage through the filter's impedance
* ------------------------------------------------------------------------------
vctrl vctrl_set 0 0
rctrl vctrl_set vctrl 40k

* A 100 fC kick starts the tank from its symmetric operating point. An .ic
* across the coil's 1.9 Ohm would put 0.2 A into the coil and leave the
* oscillator drifting for over 16 ns.
ikick outp outn pulse(0 2m 0 10p 10p 50p 1)
.options method=trap reltol=1e-4 klu

* The bench runs each vctrl point from ngspice's prompt, as its search decides
* it. The codes stay wired to vdd and ground: driving them from sources moves
* a point by up to 20 ppm, the same circuit with another matrix.
.control
set num_threads=1
save v(outp) v(outn)
.endc
.end
