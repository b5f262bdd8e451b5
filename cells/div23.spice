* ==============================================================================
* div23.spice                 static CMOS 2/3 cell with extension input
* ==============================================================================

.subckt div23 vdd vss fin p mod_in ext fo mod_out

* -----------------------------------------------------------------------------
* Clock and extension phases
* -----------------------------------------------------------------------------
xckp    finb   fin    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; drives eight transmission gates
xckn    finb   fin    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; half the pfet, equal edges
xexp    extb   ext    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, light load
xexn    extb   ext    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Swallow term
* -----------------------------------------------------------------------------
* s = m*pl + extb. It settles a whole period before the edge that uses it,
* so it is kept out of the toggle loop. A low ext holds s high, which holds
* q low, so the cell restarts at a known phase.
xsap1   sa1    extb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; aoi21, two in series
xsap2   sb     m      sa1    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xsap1
xsap3   sb     pl     sa1    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xsap1
xsan1   sb     m      sa2    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xsan2   sa2    pl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xsan1
xsan3   sb     extb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; single, minimum
xsip    s      sb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; drives one nor2 input
xsin    s      sb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Period flop (q)
* -----------------------------------------------------------------------------
* The toggle loop, q to dq to the master, must close in one period of fin,
* 625 ps at ss_hot, so dq is a single nor2.
xdqp1   dq1    s      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor2, two in series, fast rise
xdqp2   dq     q      dq1    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xdqp1
xdqn1   dq     q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; single
xdqn2   dq     s      vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xdqn1
xfqmn   dq     finb   fqa    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 0.84 um gates, 1.65 GHz at ss_hot
xfqmp   dq     fin    fqa    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pfet of the gate, minimum
xfqi1p  fqb    fqa    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; master, drives the slave gate
xfqi1n  fqb    fqa    vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; half the pfet, equal edges
xfqi2p  fqc    fqb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xfqi2n  fqc    fqb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xfqkn   fqc    fin    fqa    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper gate, minimum
xfqkp   fqc    finb   fqa    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum
xfqsn   fqb    fin    qb     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the master gate
xfqsp   fqb    finb   qb     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pfet of the gate, minimum
xfqi3p  q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; slave, drives the logic
xfqi3n  q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet, equal edges
xfqi4p  fqt    q      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xfqi4n  fqt    q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xfqln   fqt    finb   qb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper gate, minimum
xfqlp   fqt    fin    qb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum

* -----------------------------------------------------------------------------
* Modulus flop (m)
* -----------------------------------------------------------------------------
* The flop takes dmb = !(mod_in*q + extb), so its first slave node is m
* itself. A low ext holds m high and the cell before ends the chain.
xdmp1   dm1    extb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; aoi21, two in series
xdmp2   dmb    mod_in dm1    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xdmp1
xdmp3   dmb    q      dm1    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as xdmp1
xdmn1   dmb    mod_in dm2    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series
xdmn2   dm2    q      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xdmn1
xdmn3   dmb    extb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; single, minimum
xfmmn   dmb    finb   fma    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the period flop
xfmmp   dmb    fin    fma    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pfet of the gate, minimum
xfmi1p  fmb    fma    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; master, drives the slave gate
xfmi1n  fmb    fma    vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; half the pfet, equal edges
xfmi2p  fmc    fmb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xfmi2n  fmc    fmb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xfmkn   fmc    fin    fma    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper gate, minimum
xfmkp   fmc    finb   fma    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum
xfmsn   fmb    fin    m      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the master gate
xfmsp   fmb    finb   m      vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pfet of the gate, minimum
xfmi3p  mb     m      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; slave, drives the logic
xfmi3n  mb     m      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet, equal edges
xfmi4p  fmt    mb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
xfmi4n  fmt    mb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xfmln   fmt    finb   m      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper gate, minimum
xfmlp   fmt    fin    m      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum

* -----------------------------------------------------------------------------
* Program latch (pl)
* -----------------------------------------------------------------------------
* Open while m is low, so p is taken at the start of the modulus window and
* held through it. It also stays open while ext is low, so the cell leaves
* its held state with the p of the cycle it joins.
xlep1   le     m      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nand2, minimum, slow path
xlep2   le     ext    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xlep1
xlen1   le     m      le1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlen2   le1    ext    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xleip   leb    le     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
xlein   leb    le     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xltn    p      le     ln     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, p moves once a cycle
xltp    p      leb    ln     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum
xli1p   lnb    ln     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
xli1n   lnb    ln     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xli2p   pl     lnb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load
xli2n   pl     lnb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to the pfet, weak
xlkn    pl     leb    ln     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper
xlkp    pl     le     ln     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet of the gate, minimum

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
xfodp   fo     qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; next cell clock, about 15 fF
xfodn   fo     qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the pfet, equal edges
xmodp   mod_out mb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; previous cell gate and wire
xmodn   mod_out mb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
cw_q        q        vss 1.5f ; est. wire
cw_m        m        vss 1.5f ; est. wire
cw_finb     finb     vss 2f ; est. wire
cw_fo       fo       vss 2f ; est. wire
cw_mod_out  mod_out  vss 2f ; est. wire

.ends div23
