#!/usr/bin/env python3
# ==============================================================================
# make_divider_bench.py          writes the divider bench deck
# ==============================================================================
"""Write benches/divider.sp: the chain through the CML buffer at 3.2 GHz,
every modulus from 16 to 63 for K cycles each, then the co-simulated
modulator for NC cycles at N = 30.6 and at N = 30.5 + 2^-12.

    python3 benches/make_divider_bench.py [K] [NC] [OUT]
"""

import argparse
import os

parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
parser.add_argument("K", nargs="?", type=int, default=1, help="cycles of each fixed modulus")
parser.add_argument("NC", nargs="?", type=int, default=24, help="modulator cycles at each ratio")
parser.add_argument("out", nargs="?", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "divider.sp"))
arguments = parser.parse_args()
if arguments.K < 1 or arguments.NC < 1:
    raise SystemExit("make_divider_bench.py: K and NC must be at least 1")
K, NC, out = arguments.K, arguments.NC, arguments.out

TIN = 0.3125          # ns, one input period at 3.2 GHz
T0 = 20.0             # ns before the sweep

# ---- fixed sweep schedule
t = T0
changes = []          # (time, modulus)
SEQ = list(range(16, 64))
for m in SEQ:
    changes.append((t, m)); t += K * m * TIN
t_fixed_end = t
t_b = t_fixed_end                     # modulator released here at 30.6
t_reset = t_b + (NC + 8) * 30.6 * TIN # reset and word 1
t_c = t_reset + 15.0
t_end = t_c + (NC + 8) * 30.5 * TIN if NC else t_fixed_end + 20
def pwl(bit):
    pts = ['0 0']
    level = 0
    for (tc, m) in changes:
        v = (m >> bit) & 1
        if v != level:
            pts.append('%.3fn %s' % (tc, '0' if level == 0 else '{vdd}'))
            pts.append('%.3fn %s' % (tc + 0.1, '{vdd}' if v else '0'))
            level = v
    return pts
L = []
L.append('Olovar divider chain from the CML buffer at 3.2 GHz, every modulus and the modulator')
L.append('''* ==============================================================================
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
* kit buffer.''')
L.append('* Sweep word: every modulus from 16 to 63 for about %d cycles each, changed' % K)
L.append('* mid-cycle so that the register takes each word at a cycle end.')
for bit, name in ((5, 'ext'), (4, 'p4'), (3, 'p3'), (2, 'p2'), (1, 'p1'), (0, 'p0')):
    pts = pwl(bit)
    L.append('vw%s   w%s_a 0 pwl(' % (name, name))
    for i in range(0, len(pts), 6):
        L.append('+ ' + ' '.join(pts[i:i + 6]))
    L.append('+ )')
L.append('''
* Phase control: the modulator runs from %.1f ns at N = 30.6 and, after a
* reset, from %.1f ns at N = 30.5 + 2^-12.''' % (t_b, t_c))
L.append('vsel   sel_a  0 pwl(0 0 %.3fn 0 %.3fn {vdd})' % (t_b, t_b + 0.1))
L.append('vrst   rst_a  0 pwl(0 0 %.3fn 0 %.3fn {vdd} %.3fn {vdd} %.3fn 0 %.3fn 0 %.3fn {vdd})' % (
    t_b, t_b + 0.1, t_reset, t_reset + 0.1, t_c, t_c + 0.1))
L.append('vwrd   wrd_a  0 pwl(0 0 %.3fn 0 %.3fn {vdd})' % (t_reset + 5, t_reset + 5.1))
L.append('''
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
asb    sel selb invert''')
for bit, name in ((5, 'ext'), (4, 'p4'), (3, 'p3'), (2, 'p2'), (1, 'p1'), (0, 'p0')):
    L.append('afa%-3s [w%s selb] f%s gate' % (name, name, name))
    L.append('afb%-3s [m%d sel] g%s gate' % (name, bit, name))
    L.append('afc%-3s [f%s g%s] d%s either' % (name, name, name, name))
    L.append('areg%-3s d%s dmod0 NULL NULL r%s r%s_nc flop' % (name, name, name, name))
L.append('adac   [rext rp4 rp3 rp2 rp1 rp0 sel wrd] [ext_d p4_d p3_d p2_d p1_d p0_d sel_v wrd_v] to_analog')
for name in ('ext', 'p4', 'p3', 'p2', 'p1', 'p0'):
    L.append('xb%-4s %s_d 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2' % (name, name, name))
    L.append('cw_%-4s %s 0 5f ; est. wire' % (name, name))
L.append('''
* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let wall_start = `cut -d' ' -f1 /proc/uptime`
''')
L.append('* %.0f input cycles at 3.2 GHz, steps of at most 12 ps' % ((t_end) / TIN))
L.append('tran 12p %.1fn 0 12p' % t_end)
L.append('''
wrdata divider.txt v(clk) v(fout) v(mod0) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) v(sel_v) v(wrd_v)
let p_buf = -v(vddb) * i(vbuf)
let p_div = -v(vddd) * i(vdiv)
meas tran buffer_w avg p_buf from=10n to=%.1fn
meas tran divider_w avg p_div from=10n to=%.1fn''' % (t_fixed_end, t_fixed_end))
L.append('''* each measure is checked before its figure prints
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
.end''')
with open(out, 'w') as handle:
    handle.write('\n'.join(L) + '\n')
