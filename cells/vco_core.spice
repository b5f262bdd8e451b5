* ==============================================================================
* vco_core.spice               cross-coupled pairs, tail and enable
* ==============================================================================

.subckt vco_core vdd vss outp outn ib_tail en

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Tail bias and filter
* ------------------------------------------------------------------------------
xmdiode ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 100 uA at about 0.2 V of saturation voltage
xrtf12 ib_tail rtf11 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 12 units, about 95 kohm
xrtf11 rtf11 rtf10 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf10 rtf10 rtf9 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf09 rtf9 rtf8 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf08 rtf8 rtf7 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf07 rtf7 rtf6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf06 rtf6 rtf5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf05 rtf5 rtf4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf04 rtf4 rtf3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf03 rtf3 rtf2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf02 rtf2 rtf1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrtf01 rtf1 tailf vss sky130_fd_pr__res_high_po_0p35 l=7
xctf tailf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5.2 pF, corner near 0.3 MHz

* ------------------------------------------------------------------------------
* Filter bypass at exit
* ------------------------------------------------------------------------------
* The tail gate comes back from vdd at exit and shares its 2.5 pF with the filter,
* which would take the filter's 0.5 us to recover. The resistor is shorted until
* about 100 ns after en rises, so the diode recharges the node within 20 ns.
xrdl16 en rdl15 vss sky130_fd_pr__res_high_po_0p35 l=7 ; 16 units, about 130 kohm
xrdl15 rdl15 rdl14 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl14 rdl14 rdl13 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl13 rdl13 rdl12 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl12 rdl12 rdl11 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl11 rdl11 rdl10 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl10 rdl10 rdl9 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl09 rdl9 rdl8 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl08 rdl8 rdl7 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl07 rdl7 rdl6 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl06 rdl6 rdl5 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl05 rdl5 rdl4 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl04 rdl4 rdl3 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl03 rdl3 rdl2 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl02 rdl2 rdl1 vss sky130_fd_pr__res_high_po_0p35 l=7
xrdl01 rdl1 endly vss sky130_fd_pr__res_high_po_0p35 l=7
xcdl endly vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.3 pF, about 100 ns to the inverter threshold
xmdl1p endlyb endly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdl1n endlyb endly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdl2p enlate endlyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdl2n enlate endlyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbpn ib_tail endlyb tailf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few kohm against the filter's 95
xmbpp ib_tail enlate tailf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Tail and its gate switch
* ------------------------------------------------------------------------------
* en low parts the tail gate from the filter and pulls it to vdd. The diode keeps
* the filter charged meanwhile.
xmgn tailf en tailg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp tailf enb tailg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff tailg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail ptail tailg vdd vdd sky130_fd_pr__pfet_01v8 w=896 l=0.35 nf=224 ad=129.92 as=131.08 pd=960.96 ps=969.54 ; 56x the diode, saturated at ss -40 C 1.71 V

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------
* Large devices are split into instances because the kit model puts a fixed body resistance
* in each instance, which would otherwise load the tank through the junction capacitance.
* Low-threshold devices leave the tail its saturation voltage at ss, -40 C and 1.71 V.
xmp1_0 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 768 um a side, shortest length of the low-threshold pfet
xmp1_1 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_2 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_3 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_4 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_5 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_6 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_7 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_8 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_9 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_10 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_11 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_12 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_13 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_14 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_15 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_16 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_17 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_18 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_19 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_20 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_21 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_22 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_23 outp outn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_0 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_1 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_2 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_3 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_4 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_5 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_6 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_7 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_8 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_9 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_10 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_11 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_12 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_13 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_14 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_15 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_16 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_17 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_18 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_19 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_20 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_21 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_22 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_23 outn outp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_0 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 384 um a side, start-up gain of 3 in band 15 at ss_hot
xmn1_1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_2 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_3 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_4 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_5 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_6 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_7 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_8 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_9 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_10 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_11 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_0 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_1 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_3 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_4 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_5 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_7 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_8 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_9 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_10 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_11 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends vco_core
