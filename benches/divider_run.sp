olovar divider bench: the chain from the CML buffer with its real loads, one run
* ==============================================================================
* divider_run.sp                 one run of the divider bench
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/divider.spice
@OPTIONS@

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The buffer and the chain are measured on supplies of their own.
vdd    vdd    0  {vdd}
vbuf   vddb   0  {vdd}
vdiv   vddd   0  {vdd}

* ------------------------------------------------------------------------------
* Tank, bias and enables
* ------------------------------------------------------------------------------
* The tank stands in as a differential source of the oscillator's amplitude
* and common mode at this corner, through its 300 Ohm parallel resistance.
@DRIVE@
rtp    tankp  inp  300
rtn    tankn  inn  300

ven    en_src 0  {vdd}
xben   en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias  vdd 0 en ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias

* The bias block's other outputs see their consumers' own input devices:
* the oscillator's tail reference and filter, and the pump's reference diode
* and mirrors. Mirror and tail drains are tied to their sources, which keeps
* their gate capacitance and draws no current.
xtdiode ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as in vco_core
xtres  ib_tail tailg 0 sky130_fd_pr__res_high_po_0p35 l=84 ; the twelve l=7 units of vco_core in one
xtcap  tailg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; as in vco_core
xtail  vdd tailg vdd vdd sky130_fd_pr__pfet_01v8 w=896 l=0.35 nf=224 ad=129.92 as=131.08 pd=960.96 ps=969.54 ; as in vco_core
xpbias ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp
xpup   vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; as in cp
xpmir  vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp
xpmc   vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp
xptp   vdd ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; as in cp
cw_ib_tail ib_tail 0 10f ; est. wire
cw_ib_cml  ib_cml  0 10f ; est. wire

* ------------------------------------------------------------------------------
* Buffer, chain and their next stages
* ------------------------------------------------------------------------------
xbuf   vddb 0 inp inn ib_cml en clk cml2cmos
* The gate is open in the judged runs and held shut in the sign-off sweep,
* where its clock input loads clk the same and its driver stays quiet.
xgate  vdd 0 clk @GATE@ clk_out clk_gate
cload  clk_out 0 200f ; clock-tree root and wire
cw_clk clk 0 10f ; est. wire, buffer to divider and gate
xdiv   vddd 0 clk p4 p3 p2 p1 p0 ext fout mod0 divider
xpfd   fout vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1 ; the detector's divider flop

* ------------------------------------------------------------------------------
* Loads of mod0
* ------------------------------------------------------------------------------
* Modulus register of six kit flops, the root of the modulator's clock tree
* and the loss-of-reference detector's clock buffer. mod0 is high for about
* one input period, too short for one clkbuf_4 to charge all 78 of the
* modulator's clock pins, so the tree has four leaves. The sign-off sweep
* gives the root the leaves' input pins only and clocks the source from it.
xmclk  mod0 0 0 vdd vdd mroot sky130_fd_sc_hd__clkbuf_4
cw_mroot mroot 0 10f ; est. wire, root to leaves
@TREE@
xlclk  mod0 0 0 vdd vdd lclk sky130_fd_sc_hd__clkbuf_4
clclk  lclk 0 18f ; 10 dfxtp_1 clock pins, the detector's counter and toggle sampler
cw_lclk lclk 0 10f ; est. wire
cw_mod0 mod0 0 10f ; est. wire, chain to register and buffers

xr5    mod0 d5_b 0 0 vdd vdd r5 sky130_fd_sc_hd__dfxtp_1
xr4    mod0 d4_b 0 0 vdd vdd r4 sky130_fd_sc_hd__dfxtp_1
xr3    mod0 d3_b 0 0 vdd vdd r3 sky130_fd_sc_hd__dfxtp_1
xr2    mod0 d2_b 0 0 vdd vdd r2 sky130_fd_sc_hd__dfxtp_1
xr1    mod0 d1_b 0 0 vdd vdd r1 sky130_fd_sc_hd__dfxtp_1
xr0    mod0 d0_b 0 0 vdd vdd r0 sky130_fd_sc_hd__dfxtp_1

xq5    r5 0 0 vdd vdd ext sky130_fd_sc_hd__buf_2
xq4    r4 0 0 vdd vdd p4  sky130_fd_sc_hd__buf_2
xq3    r3 0 0 vdd vdd p3  sky130_fd_sc_hd__buf_2
xq2    r2 0 0 vdd vdd p2  sky130_fd_sc_hd__buf_2
xq1    r1 0 0 vdd vdd p1  sky130_fd_sc_hd__buf_2
xq0    r0 0 0 vdd vdd p0  sky130_fd_sc_hd__buf_2
cw_ext ext 0 5f ; est. wire
cw_p4  p4  0 5f ; est. wire
cw_p3  p3  0 5f ; est. wire
cw_p2  p2  0 5f ; est. wire
cw_p1  p1  0 5f ; est. wire
cw_p0  p0  0 5f ; est. wire

* ------------------------------------------------------------------------------
* Next word, from the modulator or the bench's schedule
* ------------------------------------------------------------------------------
* The source is clocked by a leaf of the modulator's clock tree, held in reset
* until the first falling edge of that clock after @TRUN@ ns, so its first
* word is taken at a known rising edge. Bridge delays are set to the real
* gates': 180 ps clock to output for a kit flop.
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model held      d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model invert    d_inverter(rise_delay=1p fall_delay=1p)

vrun   run_src 0 pwl(0 0 @TRUN@n 0 @TRUN1@n {vdd})
actl   [mclk run_src 0] [dmclk drun low] to_logic
amclkb dmclk dmclkb invert
arun   drun dmclkb NULL NULL run stop held
adrun  [run] [run_v] to_analog

@SOURCE@

adata  [d5 d4 d3 d2 d1 d0] [d5_a d4_a d3_a d2_a d1_a d0_a] to_analog
xd5    d5_a 0 0 vdd vdd d5_b sky130_fd_sc_hd__buf_1
xd4    d4_a 0 0 vdd vdd d4_b sky130_fd_sc_hd__buf_1
xd3    d3_a 0 0 vdd vdd d3_b sky130_fd_sc_hd__buf_1
xd2    d2_a 0 0 vdd vdd d2_b sky130_fd_sc_hd__buf_1
xd1    d1_a 0 0 vdd vdd d1_b sky130_fd_sc_hd__buf_1
xd0    d0_a 0 0 vdd vdd d0_b sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let wall_start = `cut -d' ' -f1 /proc/uptime`
* The bridges would cut trtol from 7 to 1 for the whole circuit. The step is
* held to a fiftieth of a period anyway, and trtol 1 only added rejected steps.
set xtrtol=7
tran @TSTEP@p @TSTOP@n 0 @TSTEP@p
let i_div = -i(vdiv)
let i_buf = -i(vbuf)
wrdata divider.txt v(clk) v(mod0) v(fout) v(run_v)
+ v(xdiv.fo0) v(xdiv.fo1) v(xdiv.fo2) v(xdiv.fo3) v(xdiv.fo4)
+ v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) i_div i_buf
let wall_s = `cut -d' ' -f1 /proc/uptime` - wall_start
echo "wall_s = $&wall_s"
.endc
.end
