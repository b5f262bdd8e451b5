mash11 co-simulation example at N = 30.5 + 2^-12 and 30.6
* =============================================================================
* cosim_example.sp               co-simulated modulator driving divider inputs
* =============================================================================
* $ROOT is replaced by the project's root before ngspice reads the deck.

* A step at a clock breakpoint fails to converge at the default reltol with
* the bridges switching (timestep too small at 45 ns), so reltol is tightened.
.option method=trap reltol=1e-4

* -----------------------------------------------------------------------------
* Supply, clock, reset and word select
* -----------------------------------------------------------------------------

* Word 0 runs from the first release, word 1 from the second
vdd      vdd      0  {vdd}
vclk     clk_src  0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst     rst_src  0  pwl(0 0 20n 0 20.1n {vdd} 622n {vdd} 622.1n 0 640n 0 640.1n {vdd})
vsel     sel_src  0  pwl(0 0 630n 0 630.1n {vdd})
xbclk    clk_src  0 0 vdd vdd clk     sky130_fd_sc_hd__buf_2  ; real clock edges
xbrst    rst_src  0 0 vdd vdd rst_n   sky130_fd_sc_hd__buf_2  ; real reset edges
xbsel    sel_src  0 0 vdd vdd select  sky130_fd_sc_hd__buf_2  ; real select edges

* -----------------------------------------------------------------------------
* Co-simulated modulator
* -----------------------------------------------------------------------------

* The modulator's output delay is the modulus flops' clock-to-output, 0.18 ns
* for a kit dfrtp_1 into a buf_1 at tt. Bridges and d_cosim default to 1 ns.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* N = 30.5 + 2^-12 as word 0 and N = 30.6 as word 1
.model mash d_cosim simulation="ivlng" delay=180p
+ sim_args=["$ROOT/build/cosim/mash11_cosim.vvp"
+           "+n_int0=30" "+frac0=8392704" "+n_int1=30" "+frac1=10066330"]

actl     [clk rst_n select]  [dclk drst_n dselect]  to_logic
amash    [dclk drst_n dselect]  [m5 m4 m3 m2 m1 m0]  mash
adac     [m5 m4 m3 m2 m1 m0]  [ext_d p4_d p3_d p2_d p1_d p0_d]  to_analog

* -----------------------------------------------------------------------------
* Drivers and loads of the divider inputs
* -----------------------------------------------------------------------------

* Each line ends in a kit inverter standing for a 2/3 cell's p input
.subckt modulus_line in out vdd
xdrive   in   0 0 vdd vdd out  sky130_fd_sc_hd__buf_1  ; modulus flop's output stage
xload    out  0 0 vdd vdd nc   sky130_fd_sc_hd__inv_1  ; p input gate load
cw_out   out  0  5f    ; est. wire
.ends

xl5  ext_d  ext  vdd  modulus_line
xl4  p4_d   p4   vdd  modulus_line
xl3  p3_d   p3   vdd  modulus_line
xl2  p2_d   p2   vdd  modulus_line
xl1  p1_d   p1   vdd  modulus_line
xl0  p0_d   p0   vdd  modulus_line

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice expands $(...) and takes > and % for itself, so the clock is read
* from /proc/uptime through a backquote
let wall_start = `cut -d' ' -f1 /proc/uptime`

* 125 clock cycles, steps of at most 10 ps so that the bridge's edge jitter stays small
tran 10p 1.25u 0 10p

wrdata cosim_example.txt v(clk) v(rst_n) v(ext) v(p4) v(p3) v(p2) v(p1) v(p0)
let wall_s = `cut -d' ' -f1 /proc/uptime` - wall_start
echo "wall_s = $&wall_s"
.endc
.end
