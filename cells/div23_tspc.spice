* ==============================================================================
* div23_tspc.spice            first 2/3 cell, true single-phase clock
* ==============================================================================

.subckt div23_tspc vdd vss fin p mod_in fo mod_out

* -----------------------------------------------------------------------------
* Period flop (q)
* -----------------------------------------------------------------------------
* The first stage is a clocked aoi21, xq = !(q + m*pl) while fin is low. The
* third stage gives xq at the rising edge, so q is the next period state.
xq1p1   qa1    q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; three in series, precharge in 100 ps at ss_hot
xq1p2   qa2    m      qa1    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq1p1
xq1p3   qa2    pl     qa1    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq1p1
xq1p4   xq     fin    qa2    vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq1p1
xq1n1   xq     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; single, discharges xq in 50 ps
xq1n2   xq     m      qa3    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xq1n3   qa3    pl     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xq1n2
xq2p    yq     fin    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharge in half a period
xq2n1   yq     xq     qa4    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xq2n2   qa4    fin    vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xq2n1
xq3p    q      yq     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives both first stages and the output buffer
xq3n1   q      fin    qa5    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xq3n2   qa5    yq     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xq3n1

* -----------------------------------------------------------------------------
* Modulus flop (m)
* -----------------------------------------------------------------------------
* First stage is a clocked nand2, so the flop holds mx = !(mod_in*q) and m
* is its inverse.
xm1p1   ma1    mod_in vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; parallel pair
xm1p2   ma1    q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xm1p1
xm1p3   xm     fin    ma1    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; in series with the pair
xm1n1   xm     mod_in ma2    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xm1n2   ma2    q      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xm1n1
xm2p    ym     fin    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge, one gate load
xm2n1   ym     xm     ma3    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xm2n2   ma3    fin    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xm2n1
xm3p    mx     ym     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives two inverters and the latch
xm3n1   mx     fin    ma4    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xm3n2   ma4    ym     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xm3n1

* -----------------------------------------------------------------------------
* Program latch (pl)
* -----------------------------------------------------------------------------
* Open while m is low, so p is taken at the start of the modulus window.
* m must fall within half an input period of the edge, or xq cannot
* precharge after a swallow, so mx drives this inverter and the latch only.
xmip    m      mx     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; period flop, latch and output buffer
xmin    m      mx     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pfet, equal edges
xltn    p      mx     ln     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, p moves once a cycle
xltp    p      m      ln     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum
xli1p   lnb    ln     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
xli1n   lnb    ln     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xli2p   pl     lnb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load
xli2n   pl     lnb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet, equal edges
xlkn    pl     m      ln     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
xlkp    pl     mx     ln     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
* fo is the inverse of q, so the second cell is clocked at the edge where
* this cell samples mod_in. A change of mod_in then has a whole period of fo
* to settle at every corner, where a true fo leaves one input period.
xfop    fo     q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second cell clock, about 10 fF
xfon    fo     q      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pfet, equal edges
xmbp    mb     m      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on m
xmbn    mb     m      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet, equal edges
xmop    mod_out mb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; register clocks and wire, about 20 fF
xmon    mod_out mb     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
cw_q        q        vss 1f ; est. wire
cw_m        m        vss 1f ; est. wire
cw_mx       mx       vss 1f ; est. wire
cw_fo       fo       vss 2f ; est. wire
cw_mod_out  mod_out  vss 3f ; est. wire

.ends div23_tspc
