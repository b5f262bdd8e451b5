* ==============================================================================
* comparator.spice              clocked comparator for the vctrl record
* ==============================================================================

.subckt comparator vdd vss clk inp inn q


* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xrb0     vdd     b1      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb1     b1      b2      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb2     b2      b3      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb3     b3      b4      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb4     b4      b5      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb5     b5      b6      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb6     b6      b7      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb7     b7      b8      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb8     b8      b9      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb9     b9      b10     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb10    b10     b11     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb11    b11     b12     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb12    b12     b13     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xrb13    b13     nbias   vss  sky130_fd_pr__res_high_po_0p35 l=7 ; 14 units, 10 uA with one diode drop
xnbd     nbias   nbias   vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference diode, long for matching

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* A native pair keeps its tail and its drains in saturation over the whole
* 0.36 to 1.45 V of C1 and vset at every corner, so one pair serves the range
* and the offset does not change where complementary pairs would hand over.
xntl     tn      nbias   vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA tail
xnin1    am      inp     tn      vss  sky130_fd_pr__nfet_03v3_nvt w=240 l=0.9 nf=24 ad=34.8 as=37.7 pd=126.96 ps=137.54 ; 216 um2 for 0.8 mV of offset, 0.9 um the longest native bin
xnin2    ap      inn     tn      vss  sky130_fd_pr__nfet_03v3_nvt w=240 l=0.9 nf=24 ad=34.8 as=37.7 pd=126.96 ps=137.54 ; matches xnin1
* ten units a side drop about 0.17 V, the most that leaves the pair
* saturated at 1.3 V and 1.71 V, for a gain of about 4.5
xrla0    vdd     la1     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla1    la1     la2     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla2    la2     la3     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla3    la3     la4     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla4    la4     la5     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla5    la5     la6     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla6    la6     la7     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla7    la7     la8     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla8    la8     la9     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrla9    la9     am      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb0    vdd     lb1     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb1    lb1     lb2     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb2    lb2     lb3     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb3    lb3     lb4     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb4    lb4     lb5     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb5    lb5     lb6     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb6    lb6     lb7     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb7    lb7     lb8     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb8    lb8     lb9     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlb9    lb9     ap      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

xn2t     t2      nbias   vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA tail
xn2a     bm      ap      t2      vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; 16 um2, 0.25 mV at the input behind the first stage
xn2b     bp      am      t2      vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74 ; matches xn2a
* 24 units a side drop about 0.4 V for a gain of about 9, and keep the
* latch's input pair above 1.2 V
xrlc0    vdd     lc1     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc1    lc1     lc2     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc2    lc2     lc3     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc3    lc3     lc4     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc4    lc4     lc5     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc5    lc5     lc6     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc6    lc6     lc7     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc7    lc7     lc8     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc8    lc8     lc9     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc9    lc9     lc10    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc10   lc10    lc11    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc11   lc11    lc12    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc12   lc12    lc13    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc13   lc13    lc14    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc14   lc14    lc15    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc15   lc15    lc16    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc16   lc16    lc17    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc17   lc17    lc18    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc18   lc18    lc19    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc19   lc19    lc20    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc20   lc20    lc21    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc21   lc21    lc22    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc22   lc22    lc23    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrlc23   lc23    bm      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld0    vdd     ld1     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld1    ld1     ld2     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld2    ld2     ld3     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld3    ld3     ld4     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld4    ld4     ld5     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld5    ld5     ld6     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld6    ld6     ld7     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld7    ld7     ld8     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld8    ld8     ld9     vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld9    ld9     ld10    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld10   ld10    ld11    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld11   ld11    ld12    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld12   ld12    ld13    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld13   ld13    ld14    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld14   ld14    ld15    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld15   ld15    ld16    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld16   ld16    ld17    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld17   ld17    ld18    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld18   ld18    ld19    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld19   ld19    ld20    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld20   ld20    ld21    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld21   ld21    ld22    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld22   ld22    ld23    vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xrld23   ld23    bp      vss  sky130_fd_pr__res_high_po_0p35 l=7 ; load unit
xcbp     bp      vss     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF absorbs the latch's kickback
xcbm     bm      vss     sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches xcbp

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* evaluates while clk is high, both outputs precharged high while clk is low
xnlt     sl      clk     vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail, decides in under 1 ns at 0.2 mV in
xnli1    d1      bp      sl      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 um2, its offset over the preamplifier's gain of 40 stays near 0.3 mV
xnli2    d2      bm      sl      vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xnli1
xnlc1    o1      o2      d1      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, longer for matching
xnlc2    o2      o1      d2      vss  sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xnlc1
xplc1    o1      o2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; regeneration, longer for matching
xplc2    o2      o1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xplc1
xpro1    o1      clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge, 240 ns available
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

cw_am    am     vss    2f  ; est. wire
cw_ap    ap     vss    2f  ; est. wire
cw_bm    bm     vss    2f  ; est. wire
cw_bp    bp     vss    2f  ; est. wire
cw_o1    o1     vss    1f  ; est. wire
cw_o2    o2     vss    1f  ; est. wire

.ends comparator
