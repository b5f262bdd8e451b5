Olovar divider chain from the CML buffer at 3.2 GHz, every modulus and the modulator
* ==============================================================================
* divider.sp                  chain moduli test through the CML buffer
* ==============================================================================
* Written by benches/make_divider_bench.py; change that script, not this deck.
* $ROOT is replaced by the project's root before ngspice reads the deck.

.include $ROOT/cells/top/divider.spice
.option method=trap klu

* ------------------------------------------------------------------------------
* Supply, tank and bias
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbuf   vddb   0  {vdd}
vdiv   vddd   0  {vdd}

* Tank swing of 0.55 V a side at 0.62 V, through its 300 Ohm parallel resistance
vtp    tankp  0  sin(0.62  0.55 3.2G)
vtn    tankn  0  sin(0.62 -0.55 3.2G)
rtp    tankp  inp  300
rtn    tankn  inn  300

* The bias block feeds the buffer; its other outputs see their consumers' diodes
xbias  vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xdcp   ib_cp   ib_cp   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pump's bias diode
xdtail ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; oscillator's bias diode

ven    en_src 0  {vdd}
xben   en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Buffer and chain
* ------------------------------------------------------------------------------
xbuf   vddb 0 inp inn ib_cml en clk cml2cmos
cgate  clk 0 33f ; clock gate input, as measured on clk_gate
xdiv   vddd 0 clk p4 p3 p2 p1 p0 ext fout mod0 divider
xpfd   fout 0 0 vdd vdd fout_nc sky130_fd_sc_hd__inv_1 ; detector input

* ------------------------------------------------------------------------------
* Modulus register
* ------------------------------------------------------------------------------
* The sweep word and the co-simulated modulator both go through a register
* clocked by mod0, as the modulator's own flops are. The bridge delay stands
* for a kit flop's clock-to-output (0.18 ns at tt), and each line ends in a
* kit buffer.
* Sweep word: every modulus from 16 to 63 for about 1 cycles each, changed
* mid-cycle so that the register takes each word at a cycle end.
vwext   wext_a 0 pwl(
+ 0 0 137.500n 0 137.600n {vdd}
+ )
vwp4   wp4_a 0 pwl(
+ 0 0 20.000n 0 20.100n {vdd} 137.500n {vdd} 137.600n 0 335.000n 0
+ 335.100n {vdd}
+ )
vwp3   wp3_a 0 pwl(
+ 0 0 68.750n 0 68.850n {vdd} 137.500n {vdd} 137.600n 0 226.250n 0
+ 226.350n {vdd} 335.000n {vdd} 335.100n 0 463.750n 0 463.850n {vdd}
+ )
vwp2   wp2_a 0 pwl(
+ 0 0 41.875n 0 41.975n {vdd} 68.750n {vdd} 68.850n 0 100.625n 0
+ 100.725n {vdd} 137.500n {vdd} 137.600n 0 179.375n 0 179.475n {vdd} 226.250n {vdd}
+ 226.350n 0 278.125n 0 278.225n {vdd} 335.000n {vdd} 335.100n 0 396.875n 0
+ 396.975n {vdd} 463.750n {vdd} 463.850n 0 535.625n 0 535.725n {vdd}
+ )
vwp1   wp1_a 0 pwl(
+ 0 0 30.312n 0 30.413n {vdd} 41.875n {vdd} 41.975n 0 54.688n 0
+ 54.788n {vdd} 68.750n {vdd} 68.850n 0 84.062n 0 84.162n {vdd} 100.625n {vdd}
+ 100.725n 0 118.438n 0 118.537n {vdd} 137.500n {vdd} 137.600n 0 157.812n 0
+ 157.912n {vdd} 179.375n {vdd} 179.475n 0 202.188n 0 202.287n {vdd} 226.250n {vdd}
+ 226.350n 0 251.562n 0 251.662n {vdd} 278.125n {vdd} 278.225n 0 305.938n 0
+ 306.038n {vdd} 335.000n {vdd} 335.100n 0 365.312n 0 365.413n {vdd} 396.875n {vdd}
+ 396.975n 0 429.688n 0 429.788n {vdd} 463.750n {vdd} 463.850n 0 499.062n 0
+ 499.163n {vdd} 535.625n {vdd} 535.725n 0 573.438n 0 573.538n {vdd}
+ )
vwp0   wp0_a 0 pwl(
+ 0 0 25.000n 0 25.100n {vdd} 30.312n {vdd} 30.413n 0 35.938n 0
+ 36.038n {vdd} 41.875n {vdd} 41.975n 0 48.125n 0 48.225n {vdd} 54.688n {vdd}
+ 54.788n 0 61.562n 0 61.663n {vdd} 68.750n {vdd} 68.850n 0 76.250n 0
+ 76.350n {vdd} 84.062n {vdd} 84.162n 0 92.188n 0 92.287n {vdd} 100.625n {vdd}
+ 100.725n 0 109.375n 0 109.475n {vdd} 118.438n {vdd} 118.537n 0 127.812n 0
+ 127.912n {vdd} 137.500n {vdd} 137.600n 0 147.500n 0 147.600n {vdd} 157.812n {vdd}
+ 157.912n 0 168.438n 0 168.537n {vdd} 179.375n {vdd} 179.475n 0 190.625n 0
+ 190.725n {vdd} 202.188n {vdd} 202.287n 0 214.062n 0 214.162n {vdd} 226.250n {vdd}
+ 226.350n 0 238.750n 0 238.850n {vdd} 251.562n {vdd} 251.662n 0 264.688n 0
+ 264.788n {vdd} 278.125n {vdd} 278.225n 0 291.875n 0 291.975n {vdd} 305.938n {vdd}
+ 306.038n 0 320.312n 0 320.413n {vdd} 335.000n {vdd} 335.100n 0 350.000n 0
+ 350.100n {vdd} 365.312n {vdd} 365.413n 0 380.938n 0 381.038n {vdd} 396.875n {vdd}
+ 396.975n 0 413.125n 0 413.225n {vdd} 429.688n {vdd} 429.788n 0 446.562n 0
+ 446.663n {vdd} 463.750n {vdd} 463.850n 0 481.250n 0 481.350n {vdd} 499.062n {vdd}
+ 499.163n 0 517.188n 0 517.288n {vdd} 535.625n {vdd} 535.725n 0 554.375n 0
+ 554.475n {vdd} 573.438n {vdd} 573.538n 0 592.812n 0 592.913n {vdd}
+ )

* Phase control: the modulator runs from 612.5 ns at N = 30.6 and, after a
* reset, from 933.5 ns at N = 30.5 + 2^-12.
vsel   sel_a  0 pwl(0 0 612.500n 0 612.600n {vdd})
vrst   rst_a  0 pwl(0 0 612.500n 0 612.600n {vdd} 918.500n {vdd} 918.600n 0 933.500n 0 933.600n {vdd})
vwrd   wrd_a  0 pwl(0 0 923.500n 0 923.600n {vdd})

.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_clock  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model flop      d_dff(clk_delay=180p set_delay=180p reset_delay=180p)
.model gate      d_and(rise_delay=1p fall_delay=1p)
.model either    d_or(rise_delay=1p fall_delay=1p)
.model invert    d_inverter(rise_delay=1p fall_delay=1p)
.model held      d_dff(clk_delay=1p set_delay=1p reset_delay=1p)

aclk   [mod0]  [dmod0]  to_clock
actl   [wext_a wp4_a wp3_a wp2_a wp1_a wp0_a sel_a rst_a wrd_a]
+      [wext wp4 wp3 wp2 wp1 wp0 sel_d rst_d wrd_d]  to_logic

* control lines change at a cycle end
asel   sel_d dmod0 NULL NULL sel  sel_nc  held
arst   rst_d dmod0 NULL NULL rstn rstn_nc held
awrd   wrd_d dmod0 NULL NULL wrd  wrd_nc  held

.model mash d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/mash11_cosim.vvp"
+           "+n_int0=30" "+frac0=10066330" "+n_int1=30" "+frac1=8392704"]
amash  [dmod0 rstn wrd]  [m5 m4 m3 m2 m1 m0]  mash
asb    sel selb invert
afaext [wext selb] fext gate
afbext [m5 sel] gext gate
afcext [fext gext] dext either
aregext dext dmod0 NULL NULL rext rext_nc flop
afap4  [wp4 selb] fp4 gate
afbp4  [m4 sel] gp4 gate
afcp4  [fp4 gp4] dp4 either
aregp4  dp4 dmod0 NULL NULL rp4 rp4_nc flop
afap3  [wp3 selb] fp3 gate
afbp3  [m3 sel] gp3 gate
afcp3  [fp3 gp3] dp3 either
aregp3  dp3 dmod0 NULL NULL rp3 rp3_nc flop
afap2  [wp2 selb] fp2 gate
afbp2  [m2 sel] gp2 gate
afcp2  [fp2 gp2] dp2 either
aregp2  dp2 dmod0 NULL NULL rp2 rp2_nc flop
afap1  [wp1 selb] fp1 gate
afbp1  [m1 sel] gp1 gate
afcp1  [fp1 gp1] dp1 either
aregp1  dp1 dmod0 NULL NULL rp1 rp1_nc flop
afap0  [wp0 selb] fp0 gate
afbp0  [m0 sel] gp0 gate
afcp0  [fp0 gp0] dp0 either
aregp0  dp0 dmod0 NULL NULL rp0 rp0_nc flop
adac   [rext rp4 rp3 rp2 rp1 rp0 sel wrd] [ext_d p4_d p3_d p2_d p1_d p0_d sel_v wrd_v] to_analog
xbext  ext_d 0 0 vdd vdd ext sky130_fd_sc_hd__buf_2
cw_ext  ext 0 5f ; est. wire
xbp4   p4_d 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
cw_p4   p4 0 5f ; est. wire
xbp3   p3_d 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
cw_p3   p3 0 5f ; est. wire
xbp2   p2_d 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
cw_p2   p2 0 5f ; est. wire
xbp1   p1_d 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
cw_p1   p1 0 5f ; est. wire
xbp0   p0_d 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
cw_p0   p0 0 5f ; est. wire

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
* The XSPICE bridges cut trtol to 1 for the whole circuit. The 12 ps step
* bound sets the accuracy here, so the default is restored (at tt the counts
* and delays were unchanged, and the run took 445 in place of 582 CPU-s).
set xtrtol=7
save v(clk) v(fout) v(mod0) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) v(sel_v) v(wrd_v)
+ v(vddb) v(vddd) i(vbuf) i(vdiv)
set wr_singlescale
set wr_vecnames
let wall_start = `cut -d' ' -f1 /proc/uptime`

* 3963 input cycles at 3.2 GHz, steps of at most 12 ps
tran 12p 1238.5n 0 12p

wrdata divider.txt v(clk) v(fout) v(mod0) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) v(sel_v) v(wrd_v)
let p_buf = -v(vddb) * i(vbuf)
let p_div = -v(vddd) * i(vdiv)
meas tran buffer_w avg p_buf from=10n to=612.5n
meas tran divider_w avg p_div from=10n to=612.5n
* each measure is checked before its figure prints
if buffer_w > 0
  let buffer_mw = 1000 * buffer_w
  echo "buffer_mw = $&buffer_mw"
end
if divider_w > 0
  let divider_mw = 1000 * divider_w
  echo "divider_mw = $&divider_mw"
end
let wall_s = `cut -d' ' -f1 /proc/uptime` - wall_start
echo "wall_s = $&wall_s"
.endc
.end
