* ==============================================================================
* olovar_analog.spice            the whole analog loop of the clock generator
* ==============================================================================

.subckt olovar_analog vdd vss ref en_bias en_osc en_cml en_pfd en_cp preset
+ code5 code4 code3 code2 code1 code0 en_dac dac_half cmp_clk cmp_q
+ band3 band2 band1 band0 grp2 grp1 grp0
+ p4 p3 p2 p1 p0 ext gate_en clk_out mod0 div vctrl

* ---- detector, pump, filter, bias and restore path
xcore vdd vss ref div en_bias en_pfd en_cp preset
+ code5 code4 code3 code2 code1 code0 en_dac dac_half cmp_clk cmp_q
+ ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 vctrl pll_core

* ---- oscillator and buffer
xosc vdd vss vctrl band3 band2 band1 band0 grp2 grp1 grp0
+ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail en_osc outp outn oscillator
xcml vdd vss outp outn ib_cml en_cml clk cml2cmos

* ---- divider and output gate
xdiv  vdd vss clk p4 p3 p2 p1 p0 ext div mod0 divider
xgate vdd vss clk gate_en clk_out clk_gate

* ---- wiring
cw_clk     clk     vss 10f    ; est. wire, buffer to divider and gate
cw_ib_tail ib_tail vss 10f    ; est. wire
cw_ib_cml  ib_cml  vss 10f    ; est. wire
cw_vb0     vb_var0 vss 5f     ; est. wire
cw_vb1     vb_var1 vss 5f     ; est. wire
cw_vb2     vb_var2 vss 5f     ; est. wire
cw_vb3     vb_var3 vss 5f     ; est. wire
.ends olovar_analog
