* ==============================================================================
* svar.spice                   switched varactor units with vctrl dummies
* ==============================================================================

.subckt svar outp outn vctrl vb_var3 vb_var2 grp2 grp1 grp0 vdd vss

* ------------------------------------------------------------------------------
* Unit 2
* ------------------------------------------------------------------------------
xmi2p sel2b grp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; select inverter
xmi2n sel2b grp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc2p outp g2p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 595 fF, 6 times a unit
xcc2n outn g2n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xv2p_0 well2 g2p well2 well2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; one gain step of the group code
xv2p_1 well2 g2p well2 well2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xv2n_0 well2 g2n well2 well2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xv2n_1 well2 g2n well2 well2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrg2p08 g2p rg2p7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 8 units, far above the tank resistance
xrg2p07 rg2p7 rg2p6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2p06 rg2p6 rg2p5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2p05 rg2p5 rg2p4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2p04 rg2p4 rg2p3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2p03 rg2p3 rg2p2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2p02 rg2p2 rg2p1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2p01 rg2p1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n08 g2n rg2n7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; as above
xrg2n07 rg2n7 rg2n6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n06 rg2n6 rg2n5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n05 rg2n5 rg2n4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n04 rg2n4 rg2n3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n03 rg2n3 rg2n2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n02 rg2n2 rg2n1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg2n01 rg2n1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw204 well2 rw23 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 4 units, isolates the tank common mode from vctrl
xrw203 rw23 rw22 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw202 rw22 rw21 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw201 rw21 sw2 vss sky130_fd_pr__res_high_po_0p35 l=7
* tuning or parked at the C-V minimum
xmt2n sw2 grp2 vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; transmission gates, no dc current
xmt2p sw2 sel2b vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2n sw2 sel2b vb_var3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf2p sw2 grp2 vb_var3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Floating wells carry the kit's nwell junction (parasitic diode_pd2nw, its nwdiode
* model, substrate as anode), which the pfet model lacks. Four units in a row
* give a well of about 12 by 7 um.
xdw2 vss well2 sky130_fd_pr__model__parasitic__diode_pd2nw area=82 perim=38
* dummy, on vctrl while the unit is parked
xcd2p dg2p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; the coupling capacitor, to ground
xcd2n dg2n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xvd2p_0 dwell2 dg2p dwell2 dwell2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; replica of the unit
xvd2p_1 dwell2 dg2p dwell2 dwell2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvd2n_0 dwell2 dg2n dwell2 dwell2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvd2n_1 dwell2 dg2n dwell2 dwell2 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrdg2p08 dg2p rdg2p7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdg2p07 rdg2p7 rdg2p6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2p06 rdg2p6 rdg2p5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2p05 rdg2p5 rdg2p4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2p04 rdg2p4 rdg2p3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2p03 rdg2p3 rdg2p2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2p02 rdg2p2 rdg2p1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2p01 rdg2p1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n08 dg2n rdg2n7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdg2n07 rdg2n7 rdg2n6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n06 rdg2n6 rdg2n5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n05 rdg2n5 rdg2n4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n04 rdg2n4 rdg2n3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n03 rdg2n3 rdg2n2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n02 rdg2n2 rdg2n1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg2n01 rdg2n1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw204 dwell2 rdw23 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdw203 rdw23 rdw22 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw202 rdw22 rdw21 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw201 rdw21 dsw2 vss sky130_fd_pr__res_high_po_0p35 l=7
xmdt2n dsw2 sel2b vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the unit's gates
xmdt2p dsw2 grp2 vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf2n dsw2 grp2 vb_var3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf2p dsw2 sel2b vb_var3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddw2 vss dwell2 sky130_fd_pr__model__parasitic__diode_pd2nw area=82 perim=38 ; same well as the unit

* ------------------------------------------------------------------------------
* Unit 1
* ------------------------------------------------------------------------------
xmi1p sel1b grp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; select inverter
xmi1n sel1b grp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc1p outp g1p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 595 fF, 6 times a unit
xcc1n outn g1n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xv1p_0 well1 g1p well1 well1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; one gain step of the group code
xv1p_1 well1 g1p well1 well1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xv1n_0 well1 g1n well1 well1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xv1n_1 well1 g1n well1 well1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrg1p08 g1p rg1p7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 8 units, far above the tank resistance
xrg1p07 rg1p7 rg1p6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1p06 rg1p6 rg1p5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1p05 rg1p5 rg1p4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1p04 rg1p4 rg1p3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1p03 rg1p3 rg1p2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1p02 rg1p2 rg1p1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1p01 rg1p1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n08 g1n rg1n7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; as above
xrg1n07 rg1n7 rg1n6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n06 rg1n6 rg1n5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n05 rg1n5 rg1n4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n04 rg1n4 rg1n3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n03 rg1n3 rg1n2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n02 rg1n2 rg1n1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg1n01 rg1n1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw104 well1 rw13 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 4 units, isolates the tank common mode from vctrl
xrw103 rw13 rw12 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw102 rw12 rw11 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw101 rw11 sw1 vss sky130_fd_pr__res_high_po_0p35 l=7
* tuning or parked at the C-V minimum
xmt1n sw1 grp1 vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; transmission gates, no dc current
xmt1p sw1 sel1b vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf1n sw1 sel1b vb_var3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf1p sw1 grp1 vb_var3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw1 vss well1 sky130_fd_pr__model__parasitic__diode_pd2nw area=82 perim=38
* dummy, on vctrl while the unit is parked
xcd1p dg1p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; the coupling capacitor, to ground
xcd1n dg1n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xvd1p_0 dwell1 dg1p dwell1 dwell1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; replica of the unit
xvd1p_1 dwell1 dg1p dwell1 dwell1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvd1n_0 dwell1 dg1n dwell1 dwell1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvd1n_1 dwell1 dg1n dwell1 dwell1 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrdg1p08 dg1p rdg1p7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdg1p07 rdg1p7 rdg1p6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1p06 rdg1p6 rdg1p5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1p05 rdg1p5 rdg1p4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1p04 rdg1p4 rdg1p3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1p03 rdg1p3 rdg1p2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1p02 rdg1p2 rdg1p1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1p01 rdg1p1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n08 dg1n rdg1n7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdg1n07 rdg1n7 rdg1n6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n06 rdg1n6 rdg1n5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n05 rdg1n5 rdg1n4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n04 rdg1n4 rdg1n3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n03 rdg1n3 rdg1n2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n02 rdg1n2 rdg1n1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg1n01 rdg1n1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw104 dwell1 rdw13 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdw103 rdw13 rdw12 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw102 rdw12 rdw11 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw101 rdw11 dsw1 vss sky130_fd_pr__res_high_po_0p35 l=7
xmdt1n dsw1 sel1b vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the unit's gates
xmdt1p dsw1 grp1 vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf1n dsw1 grp1 vb_var3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf1p dsw1 sel1b vb_var3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddw1 vss dwell1 sky130_fd_pr__model__parasitic__diode_pd2nw area=82 perim=38 ; same well as the unit

* ------------------------------------------------------------------------------
* Unit 0
* ------------------------------------------------------------------------------
xmi0p sel0b grp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; select inverter
xmi0n sel0b grp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcc0p outp g0p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; 595 fF, 6 times a unit
xcc0n outn g0n sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xv0p_0 well0 g0p well0 well0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; one gain step of the group code
xv0p_1 well0 g0p well0 well0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xv0n_0 well0 g0n well0 well0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xv0n_1 well0 g0n well0 well0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrg0p08 g0p rg0p7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 8 units, far above the tank resistance
xrg0p07 rg0p7 rg0p6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0p06 rg0p6 rg0p5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0p05 rg0p5 rg0p4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0p04 rg0p4 rg0p3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0p03 rg0p3 rg0p2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0p02 rg0p2 rg0p1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0p01 rg0p1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n08 g0n rg0n7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; as above
xrg0n07 rg0n7 rg0n6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n06 rg0n6 rg0n5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n05 rg0n5 rg0n4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n04 rg0n4 rg0n3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n03 rg0n3 rg0n2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n02 rg0n2 rg0n1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrg0n01 rg0n1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw004 well0 rw03 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 4 units, isolates the tank common mode from vctrl
xrw003 rw03 rw02 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw002 rw02 rw01 vss sky130_fd_pr__res_high_po_0p35 l=7
xrw001 rw01 sw0 vss sky130_fd_pr__res_high_po_0p35 l=7
* tuning or parked at the C-V minimum
xmt0n sw0 grp0 vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; transmission gates, no dc current
xmt0p sw0 sel0b vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf0n sw0 sel0b vb_var3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf0p sw0 grp0 vb_var3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdw0 vss well0 sky130_fd_pr__model__parasitic__diode_pd2nw area=82 perim=38
* dummy, on vctrl while the unit is parked
xcd0p dg0p vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 ; the coupling capacitor, to ground
xcd0n dg0n vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xvd0p_0 dwell0 dg0p dwell0 dwell0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; replica of the unit
xvd0p_1 dwell0 dg0p dwell0 dwell0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvd0n_0 dwell0 dg0n dwell0 dwell0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvd0n_1 dwell0 dg0n dwell0 dwell0 sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrdg0p08 dg0p rdg0p7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdg0p07 rdg0p7 rdg0p6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0p06 rdg0p6 rdg0p5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0p05 rdg0p5 rdg0p4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0p04 rdg0p4 rdg0p3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0p03 rdg0p3 rdg0p2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0p02 rdg0p2 rdg0p1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0p01 rdg0p1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n08 dg0n rdg0n7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdg0n07 rdg0n7 rdg0n6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n06 rdg0n6 rdg0n5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n05 rdg0n5 rdg0n4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n04 rdg0n4 rdg0n3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n03 rdg0n3 rdg0n2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n02 rdg0n2 rdg0n1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdg0n01 rdg0n1 vb_var2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw004 dwell0 rdw03 vss sky130_fd_pr__res_high_po_0p35 l=7 ; same as the unit
xrdw003 rdw03 rdw02 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw002 rdw02 rdw01 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdw001 rdw01 dsw0 vss sky130_fd_pr__res_high_po_0p35 l=7
xmdt0n dsw0 sel0b vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the unit's gates
xmdt0p dsw0 grp0 vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf0n dsw0 grp0 vb_var3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdf0p dsw0 sel0b vb_var3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddw0 vss dwell0 sky130_fd_pr__model__parasitic__diode_pd2nw area=82 perim=38 ; same well as the unit

.ends svar
