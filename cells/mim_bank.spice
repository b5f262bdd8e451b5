* ==============================================================================
* mim_bank.spice               binary switched MIM pairs
* ==============================================================================

.subckt mim_bank outp outn band3 band2 band1 band0 vdd vss

* A set bit closes its switch and adds its pair, so code 0 is the highest band.

* ------------------------------------------------------------------------------
* Fixed part
* ------------------------------------------------------------------------------
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 ; 0.39 pF, what the low-threshold pairs leave of the first 1.26 pF

* ------------------------------------------------------------------------------
* Bit 3, 8 LSB
* ------------------------------------------------------------------------------
xc3p outp a3 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15 ; 8 x 63 fF differential
xc3n outn b3 sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
xms3_0 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 560 um in 28 instances, on-resistance sets the band 15 loss
xms3_1 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_2 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_3 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_4 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_5 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_6 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_7 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_8 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_9 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_10 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_11 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_12 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_13 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_14 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_15 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_16 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_17 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_18 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_19 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_20 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_21 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_22 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_23 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_24 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_25 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_26 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms3_27 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmda3 a3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the switch at 0 V when on
xmdb3 b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua3 a3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reverse-biases the junctions when off
xmub3 b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 2, 4 LSB
* ------------------------------------------------------------------------------
xc2p outp a2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 ; 4 x 63 fF differential
xc2n outn b2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xms2_0 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 280 um in 14 instances, on-resistance sets the band 15 loss
xms2_1 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_2 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_3 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_4 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_5 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_6 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_7 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_8 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_9 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_10 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_11 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_12 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xms2_13 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmda2 a2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb2 b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua2 a2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub2 b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 1, 2 LSB
* ------------------------------------------------------------------------------
xc1p outp a1 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07 ; 2 x 63 fF differential
xc1n outn b1 sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xms1_0 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16 ; 140 um in 8 instances, on-resistance sets the band 15 loss
xms1_1 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms1_2 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms1_3 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms1_4 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms1_5 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms1_6 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms1_7 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xmda1 a1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb1 b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua1 a1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub1 b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bit 0, 1 LSB
* ------------------------------------------------------------------------------
xc0p outp a0 sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83 ; 1 x 63 fF differential
xc0n outn b0 sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
xms0_0 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16 ; 70 um in 4 instances, on-resistance sets the band 15 loss
xms0_1 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms0_2 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xms0_3 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xmda0 a0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdb0 b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmua0 a0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmub0 b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mim_bank
