* ==============================================================================
* clk_gate.spice                glitch-free gate and driver for the output clock
* ==============================================================================

.subckt clk_gate vdd vss clk en_req clk_out


* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------

xpc1     ckn     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; opens the latch within 30 ps of the falling edge
xnc1     ckn     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; opens the latch within 30 ps of the falling edge

* ------------------------------------------------------------------------------
* Synchroniser
* ------------------------------------------------------------------------------

* true single-phase flops, all capture on the rising edge of clk
* A third flop gives a slow second stage a whole period to settle, so en_s always meets the latch.
* Keepers hold every state node while clk is stopped low, which the source must guarantee.
xps11    as1     en_req  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked pfets at 3.5x
xps12    xs1     clk     as1     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked pfets at 3.5x
xns11    xs1     en_req  vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; 1.5x minimum
xps13    ys1     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; precharge within half of 300 ps at ss_hot
xns12    ys1     xs1     bs1     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, evaluates in about 40 ps
xns13    bs1     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, evaluates in about 40 ps
xps14    qbs1    ys1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; overrides the keeper, sets the slow clock-to-output at ss_hot
xns14    qbs1    clk     cs1     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, overrides the keeper
xns15    cs1     ys1     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, overrides the keeper
xps15    m1      qbs1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output inverter
xns16    m1      qbs1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; output inverter
xps1k2   qbs1    m1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper for qb while clk is low
xns1k2   qbs1    m1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper for qb while clk is low

xps21    as2     m1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked pfets at 3.5x
xps22    xs2     clk     as2     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked pfets at 3.5x
xns21    xs2     m1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; 1.5x minimum
xps23    ys2     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; precharge within half of 300 ps at ss_hot
xns22    ys2     xs2     bs2     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, evaluates in about 40 ps
xns23    bs2     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, evaluates in about 40 ps
xps24    qbs2    ys2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; overrides the keeper, sets the slow clock-to-output at ss_hot
xns24    qbs2    clk     cs2     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, overrides the keeper
xns25    cs2     ys2     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, overrides the keeper
xps25    m2      qbs2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output inverter
xns26    m2      qbs2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; output inverter
xps2k2   qbs2    m2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper for qb while clk is low
xns2k2   qbs2    m2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper for qb while clk is low

xps31    as3     m2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked pfets at 3.5x
xps32    xs3     clk     as3     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; stacked pfets at 3.5x
xns31    xs3     m2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; 1.5x minimum
xps33    ys3     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; precharge within half of 300 ps at ss_hot
xns32    ys3     xs3     bs3     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, evaluates in about 40 ps
xns33    bs3     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, evaluates in about 40 ps
xps34    qbs3    ys3     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; overrides the keeper, sets the slow clock-to-output at ss_hot
xns34    qbs3    clk     cs3     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, overrides the keeper
xns35    cs3     ys3     vss     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; stacked, overrides the keeper
xps35    en_s    qbs3    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; output inverter
xns36    en_s    qbs3    vss     vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; output inverter
xps3k2   qbs3    en_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper for qb while clk is low
xns3k2   qbs3    en_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper for qb while clk is low

* ------------------------------------------------------------------------------
* Enable latch
* ------------------------------------------------------------------------------

* transparent while ckn is high, so en_l only moves while the gate is shut
xpl1     xl      en_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; unclocked pull-up
xnl1     xl      en_s    al1     vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stacked, wide so en_l settles before the next rising edge
xnl2     al1     ckn     vss     vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stacked, wide so en_l settles before the next rising edge
xpl2     en_l    xl      vdd     vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; raises en_l within 60 ps at ss_hot
xnl3     en_l    xl      al2     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked
xnl4     al2     ckn     vss     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked

* ------------------------------------------------------------------------------
* Gate and driver
* ------------------------------------------------------------------------------

xpg1     g0      clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; trimmed with the stack for duty cycle over corners and edge rates
xpg2     g0      en_l    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static input, half size
xng1     g0      clk     ng      vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; stack trimmed for duty cycle at all three corners
xng2     ng      en_l    vss     vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; stack trimmed for duty cycle at all three corners
xpd1     g1      g0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 ; fanout 3
xnd1     g1      g0      vss     vss  sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; fanout 3
xpd2     g2      g1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; fanout 3, p to n 2.5 for equal edges
xnd2     g2      g1      vss     vss  sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 ; fanout 3
xpd3     clk_out g2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; 200 fF in about 40 ps
xnd3     clk_out g2      vss     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 200 fF in about 40 ps

cw_clk   clk    vss    3f  ; est. wire
cw_ckn   ckn    vss    1f  ; est. wire
cw_en_l  en_l   vss    1f  ; est. wire
cw_g2    g2     vss    3f  ; est. wire

.ends clk_gate
