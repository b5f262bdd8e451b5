* ==============================================================================
* div23_tspc.spice            2/3 cell, true single-phase clock
* ==============================================================================

.subckt div23_tspc vdd vss fin p mod_in fo mod_out

* -----------------------------------------------------------------------------
* Period flop (q)
* -----------------------------------------------------------------------------
* The first stage is a clocked aoi21, xq = !(q + m*pl) while fin is low, with
* m the modulus line itself (mod_out). The third stage gives xq at the rising
* edge, so q is the next period state. qf is a second third stage on yq, so
* the fo inverter does not load q, which only charges while fin is high.
xq1p1   qa1     q       vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; three in series, precharge in 100 ps at ss_hot
xq1p2   qa2     mod_out qa1     vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq1p1
xq1p3   qa2     pl      qa1     vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq1p1
xq1p4   xq      fin     qa2     vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq1p1
xq1n1   xq      q       vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; single, discharges xq in 50 ps
xq1n2   xq      mod_out qa3     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series
xq1n3   qa3     pl      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xq1n2
xq2p    yq      fin     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharge in half a period
xq2n1   yq      xq      qa4     vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; two in series, drives both third stages
xq2n2   qa4     fin     vss     vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as xq2n1
xq3p    q       yq      vdd     vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; full swing in 90 ps at ss and -40 C
xq3n1   q       fin     qa5     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
xq3n2   qa5     yq      vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xq3n1
xqfp    qf      yq      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fo inverter only
xqfn1   qf      fin     qa6     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series
xqfn2   qa6     yq      vss     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xqfn1

* -----------------------------------------------------------------------------
* Modulus flop (m, the mod_out port)
* -----------------------------------------------------------------------------
* A static nand2 comes ahead of the flop, so the flop's third stage gives m
* with no inverter after it. m then falls within 40 ps of the edge that ends
* a swallow, and xq can precharge from the falling edge of fin. m is a
* dynamic node while fin is low.
xndp1   nd      mod_in  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parallel pair, rises after the sampling edge
xndp2   nd      q       vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xndp1
xndn1   nd      mod_in  na1     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; two in series, falls in 45 ps after mod_in
xndn2   na1     q       vss     vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xndn1
xm1p1   ma1     fin     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock on the rail side
xm1p2   xm      nd      ma1     vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; late input next to xm
xm1n    xm      nd      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single, a whole high phase to fall
xm2p    ym      fin     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; precharge in half a period
xm2n1   ym      xm      ma3     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two in series
xm2n2   ma3     fin     vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xm2n1
xm3p    mod_out ym      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; period flop, latch, mb and the next stage
xm3n1   mod_out fin     ma4     vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series, m below 0.1 V before fin falls
xm3n2   ma4     ym      vss     vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xm3n1
xmbp    mb      mod_out vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; latch only, light load on m
xmbn    mb      mod_out vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Program latch (pl)
* -----------------------------------------------------------------------------
* Open while m is low, so p is taken at the start of the modulus window.
xltn    p       mb      ln      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, p moves once a cycle
xltp    p       mod_out ln      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum
xli1p   lnb     ln      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
xli1n   lnb     ln      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xli2p   pl      lnb     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load
xli2n   pl      lnb     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet, equal edges
xlkn    pl      mod_out ln      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
xlkp    pl      mb      ln      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum

* -----------------------------------------------------------------------------
* Clock output
* -----------------------------------------------------------------------------
* fo is the inverse of q, so the next cell is clocked at the edge where this
* cell samples mod_in. A change of mod_in then has a whole period of fo to
* settle, where a true fo leaves one input period.
xfop    fo      qf      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; next cell clock, about 30 fF
xfon    fo      qf      vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
cw_q        q        vss 1f ; est. wire
cw_ym       ym       vss 1f ; est. wire
cw_mod_out  mod_out  vss 1f ; est. wire
cw_fo       fo       vss 2f ; est. wire

.ends div23_tspc
