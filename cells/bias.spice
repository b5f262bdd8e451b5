* ==============================================================================
* bias.spice                   reference current, mirrors and varactor biases
* ==============================================================================

.subckt bias vdd vss en ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic inverter
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Divider string, 40 units of the loop filter's resistor
* ------------------------------------------------------------------------------
* Taps count units from vss: vref 21, vb_var0 24, vb_var1 33, vb_var2 29, vb_var3 39.
xmstr str_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; about 100 ohm against 317 kohm
xrs40 str_top  vb_var3  vss sky130_fd_pr__res_high_po_0p35 l=7
xrs39 vb_var3  str38    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs38 str38    str37    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs37 str37    str36    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs36 str36    str35    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs35 str35    str34    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs34 str34    vb_var1  vss sky130_fd_pr__res_high_po_0p35 l=7
xrs33 vb_var1  str32    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs32 str32    str31    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs31 str31    str30    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs30 str30    vb_var2  vss sky130_fd_pr__res_high_po_0p35 l=7
xrs29 vb_var2  str28    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs28 str28    str27    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs27 str27    str26    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs26 str26    str25    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs25 str25    vb_var0  vss sky130_fd_pr__res_high_po_0p35 l=7
xrs24 vb_var0  str23    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs23 str23    str22    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs22 str22    vref     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs21 vref     str20    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs20 str20    str19    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs19 str19    str18    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs18 str18    str17    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs17 str17    str16    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs16 str16    str15    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs15 str15    str14    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs14 str14    str13    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs13 str13    str12    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs12 str12    str11    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs11 str11    str10    vss sky130_fd_pr__res_high_po_0p35 l=7
xrs10 str10    str9     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs09 str9     str8     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs08 str8     str7     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs07 str7     str6     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs06 str6     str5     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs05 str5     str4     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs04 str4     str3     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs03 str3     str2     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs02 str2     str1     vss sky130_fd_pr__res_high_po_0p35 l=7
xrs01 str1     vss      vss sky130_fd_pr__res_high_po_0p35 l=7

* tap filters
xcref vref    vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, about 0.6 MHz with the tap resistance
xcb3  vb_var3 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, holds the tap against varactor kickback
xcb2  vb_var2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, holds the tap against varactor kickback
xcb1  vb_var1 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, holds the tap against varactor kickback
xcb0  vb_var0 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF, holds the tap against varactor kickback

* ------------------------------------------------------------------------------
* Amplifier bias, a plain resistor so there is no zero-current state
* ------------------------------------------------------------------------------
xmbsw nbr enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable switch
xrb12 nbr   nb11  vss sky130_fd_pr__res_high_po_0p35 l=7 ; 12 units, about 12 uA
xrb11 nb11  nb10  vss sky130_fd_pr__res_high_po_0p35 l=7
xrb10 nb10  nb9   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb09 nb9   nb8   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb08 nb8   nb7   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb07 nb7   nb6   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb06 nb6   nb5   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb05 nb5   nb4   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb04 nb4   nb3   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb03 nb3   nb2   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb02 nb2   nb1   vss sky130_fd_pr__res_high_po_0p35 l=7
xrb01 nb1   nb    vss sky130_fd_pr__res_high_po_0p35 l=7
xmbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; diode
xmboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; off clamp

* ------------------------------------------------------------------------------
* Amplifier, nfet pair at vdd/2 with pfet mirror load
* ------------------------------------------------------------------------------
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; tail, same as the diode
xmina da x tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; feedback input, wide for low offset
xminb pg vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xmlda da da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; mirror load
xmldb pg da vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xccomp pg vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, dominant pole of the current loop

* ------------------------------------------------------------------------------
* Reference, vref across six units
* ------------------------------------------------------------------------------
xmref x pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 20 uA at about 0.25 V overdrive
xrr06 x     rr5   vss sky130_fd_pr__res_high_po_0p35 l=7 ; 21/40 vdd over 6 units, 20 uA
xrr05 rr5   rr4   vss sky130_fd_pr__res_high_po_0p35 l=7
xrr04 rr4   rr3   vss sky130_fd_pr__res_high_po_0p35 l=7
xrr03 rr3   rr2   vss sky130_fd_pr__res_high_po_0p35 l=7
xrr02 rr2   rr1   vss sky130_fd_pr__res_high_po_0p35 l=7
xrr01 rr1   vss   vss sky130_fd_pr__res_high_po_0p35 l=7
xmpgoff pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; off clamp

* ------------------------------------------------------------------------------
* Mirrors, sinking from the consumers' pfet diodes
* ------------------------------------------------------------------------------
xmcopy ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; copy of the reference
xmnd ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; diode, long for output resistance
xmngoff ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; off clamp
xmcp ib_cp ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1x, 20 uA
xmtl ib_tail ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; 5x, 100 uA
xmcml ib_cml ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 2.5x, 50 uA

.ends bias
