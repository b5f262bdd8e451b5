* ==============================================================================
* cml2cmos.spice              CML buffer and CMOS converter for the tank
* ==============================================================================

.subckt cml2cmos vdd vss inp inn ib_cml en clk

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------
xenp    enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum, static control
xenn    enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half the pfet, equal edges

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbd     ib_cml ib_cml vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 50 uA diode, ib_cml near 0.7 V for the sink
xbm     bm     ib_cml vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 1:1 copy
xbs     nb     enb    bm     vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable switch, 20 mV drop
xbnd    nb     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, x24 in the tail
xboff   nb     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds the tail off
xtail   tail   nb     vss    vss  sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; 1.2 mA, 2 um fingers as the diode

* -----------------------------------------------------------------------------
* Input coupling
* -----------------------------------------------------------------------------
* The tank common mode moves from 0.53 to 0.68 V with the corner, so the
* pair is biased from its own string at 1.2 V and MIM-coupled.
xvcs    vtop   enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; string off in standby, 25 uA
xrv1    vtop   vc2    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; two units over five, 1.2 V
xrv3    vc2    vcm    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrv4    vcm    vc4    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrv5    vc4    vc5    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrv6    vc5    vc6    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrv7    vc6    vc7    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrv8    vc7    vss    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xcvcm   vcm    vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 450 fF, quiet bias between the gates
xcinp   inp    gp     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, over ten times the gate
xcinn   inn    gn     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; as xcinp
xrgp1   vcm    gp1    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; 16 kOhm with xrgp2, corner 50 MHz
xrgp2   gp1    gp     vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrgn1   vcm    gn1    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; as xrgp1
xrgn2   gn1    gn     vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit

* -----------------------------------------------------------------------------
* CML stage
* -----------------------------------------------------------------------------
xpairp  on     gp     tail   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one finger, switches fully at 0.55 V a side
xpairn  op     gn     tail   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as xpairp
xrlp    vdd    on     vss    sky130_fd_pr__res_high_po_2p85 l=3.2 ; 500 Ohm, 0.5 V swing a side
xrln    vdd    op     vss    sky130_fd_pr__res_high_po_2p85 l=3.2 ; as xrlp

* -----------------------------------------------------------------------------
* Converter
* -----------------------------------------------------------------------------
* Each CML output drives its side through a low-threshold source follower, so
* the CML stage carries the follower's small gate where it carried the first
* cut's inverter, and the tank sees the same admittance. Behind the follower
* each side is an AC-coupled inverter held at its own threshold by a feedback
* resistor, which centres the duty cycle at every corner. Both inverters of a
* side are low-threshold devices of the same sizes, so the second slices the
* first one's output at its centre. Standard devices there have no gain at ss
* and -40 C, where their two thresholds add up to nearly the supply, and the
* buffer gave no clock. The cross-coupled pair pulls the two sides into
* antiphase.
xsfa    vdd    op     sa     vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; small gate, the CML output's only load of the converter
xsfb    vdd    on     sb     vss  sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as xsfa
xsia    sa     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 100 uA from the tail's mirror, slews 72 fF at 4 GHz
xsib    sb     nb     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xsia
xhd     vdc    enb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; header, 30 mV drop at 1 mA
xcvdc   vdc    vss    sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 800 fF local supply
xcca    sa     ga     sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, three times the inverter gate
xrfa1   ga     fa1    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; 24 kOhm feedback in three units
xrfa2   fa1    fa2    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrfa3   fa2    a1     vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xi1ap   a1     ga     vdc    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; shortest lvt pfet, gain of 3 at 3.2 GHz at ss and -40 C
xi1an   a1     ga     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; threshold near 0.85 V
xi2ap   a2     a1     vdc    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as xi1ap, same threshold
xi2an   a2     a1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xi1an
xccb    sb     gb     sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, three times the inverter gate
xrfb1   gb     fb1    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; 24 kOhm feedback in three units
xrfb2   fb1    fb2    vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xrfb3   fb2    b1     vss    sky130_fd_pr__res_high_po_0p35 l=7 ; unit
xi1bp   b1     gb     vdc    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as xi1ap
xi1bn   b1     gb     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xi1an
xi2bp   b2     b1     vdc    vdd  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as xi1ap, same threshold
xi2bn   b2     b1     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xi1an
xcrabp  b2     a2     vdc    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; weak cross-coupling
xcrabn  b2     a2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, weak
xcrbap  a2     b2     vdc    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xcrabp
xcrban  a2     b2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, weak
xsa     a2     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds a2 low in standby, matches xsb
xsb     b2     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds b2 low in standby, so clk rests low

* -----------------------------------------------------------------------------
* Output
* -----------------------------------------------------------------------------
* Four inverters from b2 to clk, an even number, so every edge meets two slow
* pfet pull-ups on either path and the duty cycle holds within 0.42 to 0.5
* from ss_hot to ff_cold. Each stage drives about two and a half times its own
* gate.
xc1p    c1     b2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; light load on b2
xc1n    c1     b2     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under half the pfet, weak pfets at ss
xc2p    c2     c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; second stage of the taper
xc2n    c2     c1     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xc1n
xc3p    c3     c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; drives the output inverter
xc3n    c3     c2     vss    vss  sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; as xc1n
xodp    clk    c3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; two TSPC cells' clock, gate and wire, about 70 fF
xodn    clk    c3     vss    vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36 ; as xc1n

* -----------------------------------------------------------------------------
* Wiring
* -----------------------------------------------------------------------------
cw_op       op       vss 3f ; est. wire
cw_on       on       vss 3f ; est. wire
cw_a2       a2       vss 1f ; est. wire
cw_b2       b2       vss 1f ; est. wire
cw_c1       c1       vss 1f ; est. wire
cw_c2       c2       vss 1f ; est. wire
cw_c3       c3       vss 2f ; est. wire
cw_clk      clk      vss 5f ; est. wire

.ends cml2cmos
