* ==============================================================================
* varactor_core.spice          series pfet varactor pairs
* ==============================================================================

.subckt varactor_core outp outn vctrl vb_var1 vb_var0 vss

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------
xccp outp gap sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3 ; 4.8 pF, 5.0 times a unit at full accumulation
xccn outn gan sky130_fd_pr__cap_mim_m3_1 w=48.3 l=48.3

* ------------------------------------------------------------------------------
* Varactor units
* ------------------------------------------------------------------------------
* Units a sit at vb_var0 - vctrl and units b at vb_var1 - vctrl; the offset straightens the sum.
* Each unit is split into 20 um instances so that the per-instance body resistance does not set Q.
xva_p_0 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; accumulation slope over vctrl 0.4 to 1.3 V
xva_p_1 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_2 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_3 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_4 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_5 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_6 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_7 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_8 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_9 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_10 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_p_11 wellp gap wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_0 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_1 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_2 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_3 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_4 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_5 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_6 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_7 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_8 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_9 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_10 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_p_11 wellp gb wellp wellp sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_0 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_1 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_2 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_3 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_4 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_5 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_6 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_7 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_8 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_9 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_10 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xvb_n_11 welln gb welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_0 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_1 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_2 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_3 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_4 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_5 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_6 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_7 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_8 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_9 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_10 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xva_n_11 welln gan welln welln sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ------------------------------------------------------------------------------
* Well junctions
* ------------------------------------------------------------------------------
* The pfet model has no well-to-substrate junction, so each floating well carries
* the kit's nwell junction (parasitic diode_pd2nw, its nwdiode model, substrate as
* anode). diode_pw2nd_05v5 is n+ in pwell and diode_pd2nw_05v5 is p+ in nwell, so
* neither is this junction. 24 units in two rows of 12 give about 35 by 22 um.
xdwp vss wellp sky130_fd_pr__model__parasitic__diode_pd2nw area=770 perim=114
xdwn vss welln sky130_fd_pr__model__parasitic__diode_pd2nw area=770 perim=114

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xrgap08 gap rgap7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 8 units, far above the tank resistance
xrgap07 rgap7 rgap6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgap06 rgap6 rgap5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgap05 rgap5 rgap4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgap04 rgap4 rgap3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgap03 rgap3 rgap2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgap02 rgap2 rgap1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgap01 rgap1 vb_var0 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan08 gan rgan7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; as above
xrgan07 rgan7 rgan6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan06 rgan6 rgan5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan05 rgan5 rgan4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan04 rgan4 rgan3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan03 rgan3 rgan2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan02 rgan2 rgan1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgan01 rgan1 vb_var0 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb08 gb rgb7 vss sky130_fd_pr__res_high_po_0p35 l=7 ; virtual ground, bias only
xrgb07 rgb7 rgb6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb06 rgb6 rgb5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb05 rgb5 rgb4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb04 rgb4 rgb3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb03 rgb3 rgb2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb02 rgb2 rgb1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrgb01 rgb1 vb_var1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrwp04 wellp rwp3 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 4 units, isolates the tank common mode from vctrl
xrwp03 rwp3 rwp2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrwp02 rwp2 rwp1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrwp01 rwp1 vctrl vss sky130_fd_pr__res_high_po_0p35 l=7
xrwn04 welln rwn3 vss sky130_fd_pr__res_high_po_0p35 l=7 ; as above
xrwn03 rwn3 rwn2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrwn02 rwn2 rwn1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrwn01 rwn1 vctrl vss sky130_fd_pr__res_high_po_0p35 l=7

.ends varactor_core
