* ==============================================================================
* pll_core.spice                 loop core with the vctrl record and restore path
* ==============================================================================

.subckt pll_core vdd vss ref div en_bias en_pfd en_cp preset
+ code5 code4 code3 code2 code1 code0 en_dac dac_half cmp_clk cmp_q
+ ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 vctrl

xloop vdd vss ref div en_bias en_pfd en_cp preset vset
+ ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 c1 vctrl loop_core

* ---- vctrl record and restore
xdac vdd vss code5 code4 code3 code2 code1 code0 en_dac dac_half vset vdac
xcmp vdd vss cmp_clk c1 vset cmp_q comparator

cw_vset vset vss 15f    ; est. wire
cw_c1   c1   vss 10f    ; est. wire, to the comparator
.ends pll_core
