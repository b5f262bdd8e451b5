* ==============================================================================
* div23_tspc.spice            first 2/3 cell, true single-phase clock
* ==============================================================================

.subckt div23_tspc vdd vss fin p mod_in fo mod_out

* -----------------------------------------------------------------------------
* Period flop (q)
* -----------------------------------------------------------------------------
* The first stage is a clocked aoi21, xq = !(q + m*pl) while fin is low. The
* third stage gives xq at the rising edge, so q is the next period state.
xq1p1   qa1    q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series, precharge in half of 300 ps
xq1p2   qa2    m      qa1    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1p3   qa2    pl     qa1    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1p4   xq     fin    qa2    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1n1   xq     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1n2   xq     m      qa3    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xq1n3   qa3    pl     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2p    yq     fin    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq2n1   yq     xq     qa4    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xq2n2   qa4    fin    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq3p    q      yq     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives both first stages and the output buffer
xq3n1   q      fin    qa5    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xq3n2   qa5    yq     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* -----------------------------------------------------------------------------
* Modulus flop (m)
* -----------------------------------------------------------------------------
* First stage is a clocked nand2, so the flop holds mx = !(mod_in*q) and m
* is its inverse.
xm1p1   ma1    mod_in vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; parallel pair
xm1p2   ma1    q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1p3   xm     fin    ma1    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1n1   xm     mod_in ma2    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xm1n2   ma2    q      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2p    ym     fin    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n1   ym     xm     ma3    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2n2   ma3    fin    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3p    mx     ym     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3n1   mx     fin    ma4    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3n2   ma4    ym     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Program latch (pl)
* -----------------------------------------------------------------------------
* Open while m is low, so p is taken at the start of the modulus window.
xmip    m      mx     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; period flop and latch gate
xmin    m      mx     vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xltn    p      mx     ln     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, p moves once a cycle
xltp    p      m      ln     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xli1p   lnb    ln     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xli1n   lnb    ln     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xli2p   pl     lnb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xli2n   pl     lnb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkn    pl     m      ln     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
xlkp    pl     mx     ln     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* fo is the inverse of q, so the second cell is clocked at the edge where
* this cell samples mod_in. A change of mod_in then has a whole period of fo
* to settle at every corner, where a true fo leaves one input period.
xfop    fo     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second cell clock, about 10 fF
xfon    fo     q      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop    mod_out mx     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; register clocks and wire, about 20 fF
xmon    mod_out mx     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
cw_q        q        vss 1f ; est. wire
cw_m        m        vss 1f ; est. wire
cw_mx       mx       vss 1f ; est. wire
cw_fo       fo       vss 2f ; est. wire
cw_mod_out  mod_out  vss 3f ; est. wire

.ends div23_tspc
