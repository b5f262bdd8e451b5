olovar loop bench: settling run
* ==============================================================================
* loop_settling.sp               detector, pump, filter and bias in the loop
* ==============================================================================
* The oscillator and divider are a phase-domain model fitted at this corner: eps
* is the divided phase, in reference cycles, ahead of an ideal 100 MHz clock.
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/loop_core.spice

.param fref=100e6 tdiv=@TDIV@ tref=@TREF@
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* ---- reference through a kit buffer
vref refsrc 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
xrefbuf refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2

* ---- detector enable, on the first falling reference edge
ven  ensrc 0 pwl(0 0 @TPFD@ 0 @TPFD1@ {vdd})
xenbuf ensrc 0 0 vdrv vdrv en_pfd sky130_fd_sc_hd__buf_2

* ---- phase-domain oscillator and divider
* The modulus of each divider cycle comes from the co-simulated modulator.
* Its clock leads the divider edge by 3% of a cycle, so that the registered
* word is in place when the cycle that uses it starts.
ceps eps 0 1n
bmod modulus 0 v = (32*v(m5)+16*v(m4)+8*v(m3)+4*v(m2)+2*v(m1)+v(m0))/{vdd}
beps 0 eps i = 1n*((@FVCO@)/max(v(modulus),16) - fref)
bdiv divsrc 0 v = {vdd/2}*(1+tanh(20*sin(2*pi*(fref*(time-tdiv) + v(eps)))))
bclk mclk   0 v = {vdd/2}*(1+tanh(20*sin(2*pi*(fref*(time-tdiv) + v(eps) + 0.03))))
xdivbuf divsrc 0 0 vdrv vdrv div sky130_fd_sc_hd__buf_2

* ---- co-simulated modulator
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model mash d_cosim simulation="ivlng" delay=180p
+ sim_args=["@ROOT@/build/cosim/mash11_cosim.vvp" "+n_int0=@NINT@" "+frac0=@FRAC@"
+           "+n_int1=@NINT@" "+frac1=@FRAC@"]
vrst  rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
actl  [mclk rst_src 0] [dclk drst_n dsel] to_logic
amash [dclk drst_n dsel] [d5 d4 d3 d2 d1 d0] mash
adac  [d5 d4 d3 d2 d1 d0] [m5 m4 m3 m2 m1 m0] to_analog

* ---- loop
* The vctrl DAC is disabled in lock, which pulls vset to ground.
xcore vdd 0 ref div vdd en_pfd vdd 0 0
+ ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 c1 vctrl loop_core
cvar  vctrl 0 @CLOAD@           ; varactor load on vctrl, measured on the oscillator

* ---- bias consumers
* The oscillator core and the buffer load ib_tail and ib_cml as in the loop. The
* core's outputs are tied, as the coil ties them at DC, and feed the buffer.
xvco  vdd 0 tank tank ib_tail vdd vco_core
xcml  vdd 0 tank tank ib_cml vdd clk cml2cmos

.ic v(eps)=@EPS0@ v(vctrl)=@VSTART@ v(c1)=@VSTART@ v(xcore.pump_out)=@VSTART@
.options method=trap reltol=1e-3 klu

.control
set num_threads=1
* The XSPICE bridges cut trtol to 1 for the whole circuit, which doubled the
* steps. With the default restored the tt run moved by less than the run's own
* spread (loop bench note, section 5), at about half the CPU time.
set xtrtol=7
save v(ref) v(div) v(vctrl) v(eps) v(modulus)
tran 20p @TSTOP@ 0 200p
wrdata settle.txt v(ref) v(div) v(vctrl) v(eps) v(modulus)
.endc
.end
