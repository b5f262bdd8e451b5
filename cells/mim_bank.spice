* ==============================================================================
* mim_bank.spice               binary switched MIM pairs
* ==============================================================================

.subckt mim_bank outp outn band3 band2 band1 band0 vdd vss

* A set bit closes its switch and adds its pair, so code 0 is the highest band.

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 ; 0.21 pF, sets band 0 above 3.06 GHz at ff, 125 C, 1.89 V

* ------------------------------------------------------------------------------
* Bit 3, 8 LSB
* ------------------------------------------------------------------------------
xc3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25 ; 8 x 82 fF differential, the bank 30% over its first cut so the plan spans every crossing
xc3n outn b3 sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
xms3_0 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 ; 728 um in 28 instances, scaled with its capacitor so band 15 keeps its loss
xms3_1 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_2 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_3 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_4 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_5 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_6 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_7 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_8 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_9 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_10 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_11 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_12 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_13 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_14 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_15 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_16 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_17 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_18 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_19 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_20 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_21 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_22 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_23 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_24 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_25 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_26 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms3_27 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xmda3 a3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the switch at 0 V when on
xmdb3 b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua3 a3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reverse-biases the junctions when off
xmub3 b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 2, 4 LSB
* ------------------------------------------------------------------------------
xc2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86 ; 4 x 82 fF differential
xc2n outn b2 sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86
xms2_0 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 ; 364 um in 14 instances, scaled with its capacitor
xms2_1 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_2 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_3 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_4 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_5 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_6 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_7 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_8 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_9 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_10 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_11 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_12 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xms2_13 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=26.0 l=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16
xmda2 a2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb2 b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua2 a2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub2 b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 1, 2 LSB
* ------------------------------------------------------------------------------
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=12.62 l=12.62 ; 2 x 82 fF differential
xc1n outn b1 sky130_fd_pr__cap_mim_m3_1 w=12.62 l=12.62
xms1_0 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66 ; 182 um in 8 instances, scaled with its capacitor
xms1_1 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms1_2 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms1_3 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms1_4 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms1_5 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms1_6 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms1_7 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xmda1 a1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb1 b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua1 a1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub1 b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 0, 1 LSB
* ------------------------------------------------------------------------------
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93 ; 1 x 82 fF differential
xc0n outn b0 sky130_fd_pr__cap_mim_m3_1 w=8.93 l=8.93
xms0_0 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66 ; 91 um in 4 instances, scaled with its capacitor
xms0_1 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms0_2 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xms0_3 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=22.75 l=0.15 nf=2 ad=3.299 as=6.597 pd=23.33 ps=46.66
xmda0 a0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb0 b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua0 a0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub0 b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mim_bank
