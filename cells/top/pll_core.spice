* ==============================================================================
* pll_core.spice                 detector, pump, filter, bias and restore path
* ==============================================================================

.subckt pll_core vdd vss ref div en_bias en_pfd en_cp preset
+ code5 code4 code3 code2 code1 code0 en_dac cmp_clk cmp_q
+ ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 vctrl

* ---- bias
xbias vdd vss en_bias ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias

* ---- detector and pump
xpfd vdd vss ref div en_pfd up upb dn dnb pfd
xcp  vdd vss up upb dn dnb ib_cp en_cp preset vset pump_out c1 cp
xlf  pump_out c1 vctrl vss loop_filter

* ---- vctrl record and restore
xdac vdd vss code5 code4 code3 code2 code1 code0 en_dac vset vdac
xcmp vdd vss cmp_clk c1 vset cmp_q comparator

* ---- wiring
cw_up       up       vss 4f     ; est. wire
cw_upb      upb      vss 4f     ; est. wire
cw_dn       dn       vss 4f     ; est. wire
cw_dnb      dnb      vss 4f     ; est. wire
cw_pump_out pump_out vss 10f    ; est. wire
cw_vset     vset     vss 15f    ; est. wire
cw_ib_cp    ib_cp    vss 10f    ; est. wire
.ends pll_core
