* ==============================================================================
* vco_core.spice               cross-coupled pairs, tail and enable
* ==============================================================================

.subckt vco_core vdd vss outp outn ib_tail en

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the tail switch gate
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
xmdiode ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 100 uA reference
* The filter node is left driven by the diode when en is low, so it is charged at exit.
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
xrtf01 rtf1 tailg vss sky130_fd_pr__res_high_po_0p35 l=7
xctf tailg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5.2 pF, corner near 0.3 MHz
xmtail tails tailg vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=120 ad=69.6 as=70.76 pd=514.8 ps=523.4 ; 60x the diode, about 5.5 mA while oscillating
xmsw ptail enb tails vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=100 ad=58 as=59.16 pd=429 ps=437.6 ; series enable switch, about 0.1 V drop

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------
* Large devices are split into instances because the kit model puts a fixed body resistance
* in each instance, which would otherwise load the tank through the junction capacitance.
xmp1_0 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; short channel, own well, for the low threshold
xmp1_1 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_2 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_3 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_4 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_5 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_6 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_7 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_8 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_9 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_10 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_11 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_12 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_13 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_14 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp1_15 outp outn ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_0 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_1 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_2 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_3 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_4 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_5 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_6 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_7 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_8 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_9 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_10 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_11 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_12 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_13 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_14 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmp2_15 outn outp ptail ptail sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_0 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; start-up loop gain of 3 at ss_hot
xmn1_1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_3 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_5 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_6 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn1_7 outp outn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_0 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_1 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_3 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_4 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_5 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_6 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmn2_7 outn outp vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends vco_core
