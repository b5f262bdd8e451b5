* ==============================================================================
* pfd.spice                   tri-state phase-frequency detector
* ==============================================================================

.subckt pfd vdd vss ref div en up upb dn dnb

* state flip-flops
xfup   ref  vdd  rstb vss vss vdd vdd qup  sky130_fd_sc_hd__dfrtp_1 ; smallest kit flop with async reset
xfdn   div  vdd  rstb vss vss vdd vdd qdn  sky130_fd_sc_hd__dfrtp_1 ; same as xfup for equal clock-to-q

* reset path
* The a21boi and the flops' own reset-to-q hold both outputs high together
* for at least 150 ps at every corner, so no extra delay stage is needed.
xrst   qup  qdn  en   vss vss vdd vdd rstb sky130_fd_sc_hd__a21boi_1 ; one stage, en low holds both flops reset

* outputs
xupb   qup       vss  vss vdd vdd upb      sky130_fd_sc_hd__inv_2   ; drives the pump's gating gates
xup    qup       vss  vss vdd vdd up       sky130_fd_sc_hd__buf_2   ; true output, two stages
xdnb   qdn       vss  vss vdd vdd dnb      sky130_fd_sc_hd__inv_2   ; as xupb
xdn    qdn       vss  vss vdd vdd dn       sky130_fd_sc_hd__buf_2   ; as xup

* wiring
cw_qup  qup  vss 2f ; est. wire
cw_qdn  qdn  vss 2f ; est. wire
cw_rstb rstb vss 3f ; est. wire

.ends pfd
