olovar loop bench: transistor run
* ==============================================================================
* loop_transistor.sp             the whole loop on transistors from lock
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/loop_core.spice
.include @ROOT@/cells/top/pll_core.spice
.include @ROOT@/cells/top/oscillator.spice
.include @ROOT@/cells/top/divider.spice
.include @ROOT@/cells/top/olovar_analog.spice

* The IP's supply is measured alone, the bench's drivers have their own.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* ---- reference through a kit buffer
vref refsrc 0 pulse(0 {vdd} @TREF@ 100p 100p 4.9n 10n)
xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2

* ---- detector enable, on a falling reference edge
ven  ensrc 0 pwl(0 0 @TPFD@ 0 @TPFD1@ {vdd})
xenbuf ensrc 0 0 vdrv vdrv en_pfd sky130_fd_sc_hd__buf_2

* ---- pump enable, on the rising reference edge before, as the sequencer
*      releases the pump half a cycle ahead of the detector
vcp  cpsrc 0 pwl(0 0 @TCP@ 0 @TCP1@ {vdd})
xcpbuf cpsrc 0 0 vdrv vdrv en_cp sky130_fd_sc_hd__buf_2

* ---- co-simulated modulator, registered on the first cell's mod output
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model mash d_cosim simulation="ivlng" delay=180p
+ sim_args=["@ROOT@/build/cosim/mash11_cosim.vvp" "+n_int0=@NINT@" "+frac0=@FRAC@"
+           "+n_int1=@NINT@" "+frac1=@FRAC@"]
vrst  rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
actl  [mod0 rst_src 0] [dclk drst_n dsel] to_logic
amash [dclk drst_n dsel] [d5 d4 d3 d2 d1 d0] mash
adac  [d5 d4 d3 d2 d1 d0] [ext_d p4_d p3_d p2_d p1_d p0_d] to_analog
xbext ext_d 0 0 vdrv vdrv ext sky130_fd_sc_hd__buf_2
xbp4  p4_d  0 0 vdrv vdrv p4  sky130_fd_sc_hd__buf_2
xbp3  p3_d  0 0 vdrv vdrv p3  sky130_fd_sc_hd__buf_2
xbp2  p2_d  0 0 vdrv vdrv p2  sky130_fd_sc_hd__buf_2
xbp1  p1_d  0 0 vdrv vdrv p1  sky130_fd_sc_hd__buf_2
xbp0  p0_d  0 0 vdrv vdrv p0  sky130_fd_sc_hd__buf_2

* ---- the loop
xdut vdd 0 ref vdd vdd vdd en_pfd en_cp 0
+ 0 0 0 0 0 0 0 0 0 cmp_q
+ @BAND@ @GROUP@
+ p4 p3 p2 p1 p0 ext vdd clk_out mod0 div vctrl olovar_analog
cload clk_out 0 200f            ; clock-tree root and wire
* The free run holds the pump disabled (en_cp low), so that the bleed leaves
* vctrl and the varactor wells at the lock voltage while the frequency is read.

* ---- start-up, as in the oscillator points: a differential kick across the tank
ikick xdut.outn xdut.outp pwl(0 0 10p 1m 110p 1m 120p 0)
.ic v(vctrl)=@VLOCK@ v(xdut.xcore.c1)=@VLOCK@ v(xdut.xcore.xloop.pump_out)=@VLOCK@
* The TSPC cells' dynamic nodes have no DC path with the clock at a rail, so
* the operating point could not place them at ff_cold. Both cells start
* stopped with q and m low (the second cell's fo0 high) and are released at
* time zero.
.ic v(xdut.xdiv.x0.q)=0 v(xdut.xdiv.x0.qf)=0 v(xdut.xdiv.mod0i)=0
+ v(xdut.xdiv.x1.xq)=0 v(xdut.xdiv.x1.yq)={vdd} v(xdut.xdiv.x1.ym)={vdd} v(xdut.xdiv.mod1)=0
.options method=trap reltol=1e-3 klu

* The pump's output current is the sum of the currents of the kit devices on
* the filter's input (C2, the heads of R1 and R3, their parasitic capacitors
* and the wires), read from the devices themselves, so nothing is added to
* the netlist.
.control
set num_threads=1
* The bridges would cut trtol to 1 for the whole circuit. Back at 7 the step
* still stays at or below 6 ps, 54 a period at 3.05 GHz.
set xtrtol=7
save v(ref) v(div) v(xdut.clk) v(mod0) v(vctrl) v(xdut.xcore.c1)
+ v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) i(vdd) v(clk_out)
+ v(xdut.xcore.xloop.pump_out) v(xdut.xosc.xvar.wellp) v(xdut.xosc.xvar.welln)
+ @c.xdut.xcore.xloop.xlf.xc2.c1[i] @c.xdut.xcore.xloop.xlf.cw_in[i]
+ @r.xdut.xcore.xloop.xlf.xr1a.x0.rhead[i] @c.xdut.xcore.xloop.xlf.xr1a.x0.xc0.c0[i]
+ @r.xdut.xcore.xloop.xlf.xr3.x0.rhead[i] @c.xdut.xcore.xloop.xlf.xr3.x0.xc0.c0[i]
+ @c.xdut.xcore.xloop.cw_pump_out[i]
tran 6p @TSTOP@ 0 6p
rusage all
let ipump = @c.xdut.xcore.xloop.xlf.xc2.c1[i] + @c.xdut.xcore.xloop.xlf.cw_in[i]
+ + @r.xdut.xcore.xloop.xlf.xr1a.x0.rhead[i] + @c.xdut.xcore.xloop.xlf.xr1a.x0.xc0.c0[i]
+ + @r.xdut.xcore.xloop.xlf.xr3.x0.rhead[i] + @c.xdut.xcore.xloop.xlf.xr3.x0.xc0.c0[i]
+ + @c.xdut.xcore.xloop.cw_pump_out[i]
wrdata tran.txt v(ref) v(div) v(xdut.clk) v(mod0) v(vctrl) v(xdut.xcore.c1)
+ v(ext) v(p4) v(p3) v(p2) v(p1) v(p0) i(vdd) v(clk_out) ipump
+ v(xdut.xcore.xloop.pump_out) v(xdut.xosc.xvar.wellp) v(xdut.xosc.xvar.welln)
.endc
.end
