* ==============================================================================
* loop_core.spice                bias, detector, pump and filter
* ==============================================================================

.subckt loop_core vdd vss ref div en_bias en_pfd en_cp preset vset
+ ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 c1 vctrl

* ---- bias
xbias vdd vss en_bias ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias

* ---- detector, pump and filter
xpfd vdd vss ref div en_pfd up upb dn dnb pfd
xcp  vdd vss up upb dn dnb ib_cp en_cp preset vset pump_out c1 cp
xlf  pump_out c1 vctrl vss loop_filter

* ---- wiring
cw_up       up       vss 4f     ; est. wire
cw_upb      upb      vss 4f     ; est. wire
cw_dn       dn       vss 4f     ; est. wire
cw_dnb      dnb      vss 4f     ; est. wire
cw_pump_out pump_out vss 10f    ; est. wire
cw_ib_cp    ib_cp    vss 10f    ; est. wire
.ends loop_core
