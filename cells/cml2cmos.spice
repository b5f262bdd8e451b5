* ==============================================================================
* cml2cmos.spice              CML buffer and CMOS converter for the tank
* ==============================================================================

.subckt cml2cmos vdd vss inp inn ib_cml en clk

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xenp    enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn    enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbd     ib_cml ib_cml vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 50 uA diode for the bias block
xbm     bm     ib_cml vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 1:1 copy
xbs     nb     enb    bm     vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable switch
xbnd    nb     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode, x24 in the tail
xboff   nb     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the tail off
xtail   tail   nb     vss    vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 ; 1.2 mA, 0.25 V headroom at ss_hot

* -----------------------------------------------------------------------------
* Input coupling
* -----------------------------------------------------------------------------
* The tank common mode moves from 0.53 to 0.68 V with the corner, so the
* pair is biased from its own string at 1.1 V and MIM-coupled.
xvcs    vtop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; string off in standby
xrv1   vtop  vc1  vss sky130_fd_pr__res_high_po_0p35 l=7 ; three units over five, 1.1 V
xrv2   vc1   vc2  vss sky130_fd_pr__res_high_po_0p35 l=7
xrv3   vc2   vcm  vss sky130_fd_pr__res_high_po_0p35 l=7
xrv4   vcm   vc4  vss sky130_fd_pr__res_high_po_0p35 l=7
xrv5   vc4   vc5  vss sky130_fd_pr__res_high_po_0p35 l=7
xrv6   vc5   vc6  vss sky130_fd_pr__res_high_po_0p35 l=7
xrv7   vc6   vc7  vss sky130_fd_pr__res_high_po_0p35 l=7
xrv8   vc7   vss  vss sky130_fd_pr__res_high_po_0p35 l=7
xcvcm  vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 450 fF, quiet bias between the two gates
xcinp  inp   gp   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, twenty times the gate
xcinn  inn   gn   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp1  vcm   gp1  vss sky130_fd_pr__res_high_po_0p35 l=7 ; 16 kOhm, corner 50 MHz
xrgp2  gp1   gp   vss sky130_fd_pr__res_high_po_0p35 l=7
xrgn1  vcm   gn1  vss sky130_fd_pr__res_high_po_0p35 l=7
xrgn2  gn1   gn   vss sky130_fd_pr__res_high_po_0p35 l=7

* -----------------------------------------------------------------------------
* CML stage
* -----------------------------------------------------------------------------
xpairp   on     gp     tail   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; full switching at 0.55 V a side
xpairn   op     gn     tail   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrlp   vdd   on   vss sky130_fd_pr__res_high_po_2p85 l=3.2 ; 500 Ohm, 0.6 V swing a side
xrln   vdd   op   vss sky130_fd_pr__res_high_po_2p85 l=3.2

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
* Each side is an AC-coupled inverter held at its own threshold by a
* feedback resistor, which centres the duty cycle at every corner. The
* cross-coupled pair after it pulls the two sides into antiphase.
xhd     vdc    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; header, 30 mV drop at 2 mA
xcvdc  vdc   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 800 fF local supply
xcca   op    ga   sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, six times the inverter gate
xrfa1  ga    fa1  vss sky130_fd_pr__res_high_po_0p35 l=7 ; 24 kOhm feedback
xrfa2  fa1   fa2  vss sky130_fd_pr__res_high_po_0p35 l=7
xrfa3  fa2   a1   vss sky130_fd_pr__res_high_po_0p35 l=7
xi1ap   a1     ga     vdc    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; self-biased, 0.35 mA at threshold
xi1an   a1     ga     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2ap   a2     a1     vdc    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2an   a2     a1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xccb   on    gb   sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, six times the inverter gate
xrfb1  gb    fb1  vss sky130_fd_pr__res_high_po_0p35 l=7 ; 24 kOhm feedback
xrfb2  fb1   fb2  vss sky130_fd_pr__res_high_po_0p35 l=7
xrfb3  fb2   b1   vss sky130_fd_pr__res_high_po_0p35 l=7
xi1bp   b1     gb     vdc    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; self-biased, 0.35 mA at threshold
xi1bn   b1     gb     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2bp   b2     b1     vdc    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2bn   b2     b1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrabp   b2     a2     vdc    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; weak cross-coupling
xcrabn   b2     a2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrbap   a2     b2     vdc    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrban   a2     b2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* nand2 with en, so clk rests low in standby
xonp1   c1     b2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xonp2   c1     en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xonn1   c1     b2     c1s    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; two in series
xonn2   c1s    en     vss    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xodp    clk    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; TSPC cell and gate input, about 40 fF
xodn    clk    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
cw_op       op       vss 3f ; est. wire
cw_on       on       vss 3f ; est. wire
cw_a2       a2       vss 1f ; est. wire
cw_b2       b2       vss 1f ; est. wire
cw_c1       c1       vss 2f ; est. wire
cw_clk      clk      vss 5f ; est. wire

.ends cml2cmos
