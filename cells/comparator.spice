* ==============================================================================
* comparator.spice              clocked comparator for the vctrl record
* ==============================================================================

.subckt comparator vdd vss clk inp inn q


* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xrb0     vdd     rb1     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb1     rb1     rb2     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb2     rb2     rb3     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb3     rb3     rb4     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb4     rb4     rb5     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb5     rb5     rb6     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb6     rb6     rb7     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb7     rb7     rb8     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb8     rb8     rb9     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb9     rb9     rb10    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb10    rb10    rb11    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb11    rb11    rb12    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb12    rb12    rb13    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb13    rb13    nbias   vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xnbd     nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference diode, long for matching
xnpm     pbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA to the pfet reference
xpbd     pbias   pbias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; short because long pfets need 1.1 V of gate drive

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* complementary pairs sum into resistor loads, so one pair is on from 0.4 to 1.3 V
xntl     tn      nbias   vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA tail
xnin1    xm      inp     tn      vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; 16 um2 for about 1 mV of offset, weak inversion at 2.5 uA
xnin2    xp      inn     tn      vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; matches xnin1
xptl     tp      pbias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA tail
xpin1    xm      inp     tp      vdd  sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 ; 8 um2 for offset, short enough to conduct up to 0.9 V at 1.71 V
xpin2    xp      inn     tp      vdd  sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 ; matches xpin1
* each output has 10 units to vdd and 10 to vss, about 40 kOhm at vdd/2
xrxmu0   vdd     xmu1    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu1   xmu1    xmu2    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu2   xmu2    xmu3    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu3   xmu3    xmu4    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu4   xmu4    xmu5    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu5   xmu5    xmu6    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu6   xmu6    xmu7    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu7   xmu7    xmu8    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu8   xmu8    xmu9    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmu9   xmu9    xm      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd0   xm      xmd1    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd1   xmd1    xmd2    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd2   xmd2    xmd3    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd3   xmd3    xmd4    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd4   xmd4    xmd5    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd5   xmd5    xmd6    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd6   xmd6    xmd7    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd7   xmd7    xmd8    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd8   xmd8    xmd9    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxmd9   xmd9    vss     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu0   vdd     xpu1    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu1   xpu1    xpu2    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu2   xpu2    xpu3    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu3   xpu3    xpu4    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu4   xpu4    xpu5    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu5   xpu5    xpu6    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu6   xpu6    xpu7    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu7   xpu7    xpu8    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu8   xpu8    xpu9    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpu9   xpu9    xp      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd0   xp      xpd1    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd1   xpd1    xpd2    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd2   xpd2    xpd3    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd3   xpd3    xpd4    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd4   xpd4    xpd5    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd5   xpd5    xpd6    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd6   xpd6    xpd7    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd7   xpd7    xpd8    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd8   xpd8    xpd9    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrxpd9   xpd9    vss     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xcxp     xp      vss     sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; 63 fF absorbs the larger latch pair's kickback
xcxm     xm      vss     sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; matches xcxp

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* evaluates while clk is high, both outputs precharged high while clk is low
xnlt     sl      clk     vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail, decides in under 1 ns at 2 mV
xnli1    d1      xp      sl      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 um2, its offset over the preamplifier's gain stays near 2 mV
xnli2    d2      xm      sl      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xnli1
xnlc1    o1      o2      d1      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, longer for matching
xnlc2    o2      o1      d2      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xnlc1
xplc1    o1      o2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, longer for matching
xplc2    o2      o1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xplc1
xpro1    o1      clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge, 5 ns available
xpro2    o2      clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge
xprd1    d1      clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge, clears the last decision
xprd2    d2      clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge

* ------------------------------------------------------------------------------
* Output hold
* ------------------------------------------------------------------------------

* equal inverters keep the latch's load independent of the held state
xpb1     s1      o1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xnb1     s1      o1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xpb2     s2      o2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xnb2     s2      o2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
* NOR set-reset pair, s1 high sets qi
xpr1     pr1     s2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacked pfets at 4x
xpr2     qi      qb      pr1     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacked pfets at 4x
xnr1     qi      s2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xnr2     qi      qb      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xps1     ps1     s1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacked pfets at 4x
xps2     qb      qi      ps1     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stacked pfets at 4x
xns1     qb      s1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xns2     qb      qi      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xpq1     qn      qi      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xnq1     qn      qi      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xpq2     q       qn      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives the logic's input
xnq2     q       qn      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the logic's input

cw_xp    xp     vss    2f  ; est. wire
cw_xm    xm     vss    2f  ; est. wire
cw_o1    o1     vss    1f  ; est. wire
cw_o2    o2     vss    1f  ; est. wire

.ends comparator
