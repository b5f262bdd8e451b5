olovar buffer input: admittance that cml2cmos puts on each side of the tank
* ==============================================================================
* buffer_input.sp                buffer input admittance at 3 GHz
* ==============================================================================
.option method=trap

* ------------------------------------------------------------------------------
* Supply, bias and buffer
* ------------------------------------------------------------------------------
.param fin=3e9 vcm=0.62 swing=0.55 nswing=-0.55
vdd    vdd    0  {vdd}
xbias  vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xbuf   vdd 0 inp inn ib_cml vdd clk cml2cmos
cclk   clk 0 70f ; two TSPC cells' clock, the gate and wire, est.

* The oscillator's tail reference and the pump's reference diode on the bias
xdtail ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as in vco_core
xdcp   ib_cp   ib_cp   vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; as in cp

* ------------------------------------------------------------------------------
* Tank drive
* ------------------------------------------------------------------------------
* Small signal: 1 V a side in antiphase. Large signal: the tank's swing of
* 0.55 V a side, so the fundamental of the current gives what the running
* oscillator sees.
vinp   inp    0  dc {vcm} ac 1 0   sin({vcm}  {swing} {fin})
vinn   inn    0  dc {vcm} ac 1 180 sin({vcm} {nswing} {fin})

.control
set num_threads=1

* ---- small signal at 3 GHz
ac lin 1 3e9 3e9
let y_ac = -i(vinp) / v(inp)
let g_ac_us = 1e6 * real(y_ac)
let c_ac_ff = 1e15 * imag(y_ac) / (2 * pi * 3e9)
echo "g_ac_us = $&g_ac_us"
echo "c_ac_ff = $&c_ac_ff"
let gain_first = abs(v(xbuf.a1) / v(xbuf.ga))
let gain_second = abs(v(xbuf.a2) / v(xbuf.a1))
echo "gain_first = $&gain_first"
echo "gain_second = $&gain_second"

* ---- large signal, fundamental over the last 30 cycles of 40
tran 2p 13.333n 3.333n 2p
linearize v(inp) i(vinp)
let t = time - 3.3333333e-9
let w = 2 * pi * 3e9
let n = length(t)
let ia = -i(vinp)
let vs = v(inp) - mean(v(inp))
let i_cos = 2 * mean(ia * cos(w * t))
let i_sin = 2 * mean(ia * sin(w * t))
let v_cos = 2 * mean(vs * cos(w * t))
let v_sin = 2 * mean(vs * sin(w * t))
* Y = I / V with phasors I = i_cos - j i_sin and V = v_cos - j v_sin
let v_mag2 = v_cos * v_cos + v_sin * v_sin
let g_tran_us = 1e6 * (i_cos * v_cos + i_sin * v_sin) / v_mag2
let c_tran_ff = 1e15 * (i_cos * v_sin - i_sin * v_cos) / v_mag2 / w
let v_amp = sqrt(v_mag2)
echo "g_tran_us = $&g_tran_us"
echo "c_tran_ff = $&c_tran_ff"
echo "drive_v = $&v_amp"
.endc
.end
