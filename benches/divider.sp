Olovar divider chain from the CML buffer at 3.2 GHz, every modulus and the modulator
* ==============================================================================
* divider.sp                  chain moduli test through the CML buffer
* ==============================================================================
* $ROOT is replaced by the project's root before ngspice reads the deck.

.include $ROOT/cells/top/divider.spice
.option method=trap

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

* The bias block sinks 50 uA from ib_cml
ibias  ib_cml 0  50u

ven    en_src 0  {vdd}
xben   en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Buffer and chain
* ------------------------------------------------------------------------------
xbuf   vddb 0 inp inn ib_cml en clk cml2cmos
cgate  clk 0 20f ; clock gate input, est.
xdiv   vddd 0 clk p4 p3 p2 p1 p0 ext fout mod0 divider
xpfd   fout 0 0 vdd vdd fout_nc sky130_fd_sc_hd__inv_1 ; detector input

* ------------------------------------------------------------------------------
* Modulus register
* ------------------------------------------------------------------------------
* The sweep word and the co-simulated modulator both go through a register
* clocked by mod0, as the modulator's own flops are. The bridge delay stands
* for a kit flop's clock-to-output (0.18 ns at tt), and each line ends in a
* kit buffer.
* Sweep word: every modulus from 16 to 63 for about 2 cycles each, changed
* mid-cycle so that the register takes each word at a cycle end.
vwext   wext_a 0 pwl(
+ 0 0 255.000n 0 255.100n {vdd}
+ )
vwp4   wp4_a 0 pwl(
+ 0 0 20.000n 0 20.100n {vdd} 255.000n {vdd} 255.100n 0 650.000n 0
+ 650.100n {vdd}
+ )
vwp3   wp3_a 0 pwl(
+ 0 0 117.500n 0 117.600n {vdd} 255.000n {vdd} 255.100n 0 432.500n 0
+ 432.600n {vdd} 650.000n {vdd} 650.100n 0 907.500n 0 907.600n {vdd}
+ )
vwp2   wp2_a 0 pwl(
+ 0 0 63.750n 0 63.850n {vdd} 117.500n {vdd} 117.600n 0 181.250n 0
+ 181.350n {vdd} 255.000n {vdd} 255.100n 0 338.750n 0 338.850n {vdd} 432.500n {vdd}
+ 432.600n 0 536.250n 0 536.350n {vdd} 650.000n {vdd} 650.100n 0 773.750n 0
+ 773.850n {vdd} 907.500n {vdd} 907.600n 0 1051.250n 0 1051.350n {vdd}
+ )
vwp1   wp1_a 0 pwl(
+ 0 0 40.625n 0 40.725n {vdd} 63.750n {vdd} 63.850n 0 89.375n 0
+ 89.475n {vdd} 117.500n {vdd} 117.600n 0 148.125n 0 148.225n {vdd} 181.250n {vdd}
+ 181.350n 0 216.875n 0 216.975n {vdd} 255.000n {vdd} 255.100n 0 295.625n 0
+ 295.725n {vdd} 338.750n {vdd} 338.850n 0 384.375n 0 384.475n {vdd} 432.500n {vdd}
+ 432.600n 0 483.125n 0 483.225n {vdd} 536.250n {vdd} 536.350n 0 591.875n 0
+ 591.975n {vdd} 650.000n {vdd} 650.100n 0 710.625n 0 710.725n {vdd} 773.750n {vdd}
+ 773.850n 0 839.375n 0 839.475n {vdd} 907.500n {vdd} 907.600n 0 978.125n 0
+ 978.225n {vdd} 1051.250n {vdd} 1051.350n 0 1126.875n 0 1126.975n {vdd}
+ )
vwp0   wp0_a 0 pwl(
+ 0 0 30.000n 0 30.100n {vdd} 40.625n {vdd} 40.725n 0 51.875n 0
+ 51.975n {vdd} 63.750n {vdd} 63.850n 0 76.250n 0 76.350n {vdd} 89.375n {vdd}
+ 89.475n 0 103.125n 0 103.225n {vdd} 117.500n {vdd} 117.600n 0 132.500n 0
+ 132.600n {vdd} 148.125n {vdd} 148.225n 0 164.375n 0 164.475n {vdd} 181.250n {vdd}
+ 181.350n 0 198.750n 0 198.850n {vdd} 216.875n {vdd} 216.975n 0 235.625n 0
+ 235.725n {vdd} 255.000n {vdd} 255.100n 0 275.000n 0 275.100n {vdd} 295.625n {vdd}
+ 295.725n 0 316.875n 0 316.975n {vdd} 338.750n {vdd} 338.850n 0 361.250n 0
+ 361.350n {vdd} 384.375n {vdd} 384.475n 0 408.125n 0 408.225n {vdd} 432.500n {vdd}
+ 432.600n 0 457.500n 0 457.600n {vdd} 483.125n {vdd} 483.225n 0 509.375n 0
+ 509.475n {vdd} 536.250n {vdd} 536.350n 0 563.750n 0 563.850n {vdd} 591.875n {vdd}
+ 591.975n 0 620.625n 0 620.725n {vdd} 650.000n {vdd} 650.100n 0 680.000n 0
+ 680.100n {vdd} 710.625n {vdd} 710.725n 0 741.875n 0 741.975n {vdd} 773.750n {vdd}
+ 773.850n 0 806.250n 0 806.350n {vdd} 839.375n {vdd} 839.475n 0 873.125n 0
+ 873.225n {vdd} 907.500n {vdd} 907.600n 0 942.500n 0 942.600n {vdd} 978.125n {vdd}
+ 978.225n 0 1014.375n 0 1014.475n {vdd} 1051.250n {vdd} 1051.350n 0 1088.750n 0
+ 1088.850n {vdd} 1126.875n {vdd} 1126.975n 0 1165.625n 0 1165.725n {vdd}
+ )

* Phase control: the modulator runs from 1205.0 ns at N = 30.6 and, after a
* reset, from 3209.0 ns at N = 30.5 + 2^-12.
vsel   sel_a  0 pwl(0 0 1205.000n 0 1205.100n {vdd})
vrst   rst_a  0 pwl(0 0 1205.000n 0 1205.100n {vdd} 3194.000n {vdd} 3194.100n 0 3209.000n 0 3209.100n {vdd})
vwrd   wrd_a  0 pwl(0 0 3199.000n 0 3199.100n {vdd})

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
set wr_singlescale
set wr_vecnames
let wall_start = `cut -d' ' -f1 /proc/uptime`

* 16613 input cycles at 3.2 GHz, steps of at most 12 ps
tran 12p 5191.5n 0 12p

wrdata divider.txt v(clk) v(fout) v(mod0) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) v(sel_v) v(wrd_v)
let p_buf = -v(vddb) * i(vbuf)
let p_div = -v(vddd) * i(vdiv)
meas tran buffer_w avg p_buf from=10n to=1205.0n
meas tran divider_w avg p_div from=10n to=1205.0n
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
