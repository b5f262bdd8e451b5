olovar behavioural loop reference
* ==============================================================================
* loop_reference.sp              behavioural loop around the real filter
* ==============================================================================
* The reference that each transistor block is checked against: phase-domain
* oscillator and divider, behavioural detector and pump, the real loop filter
* and the co-simulated modulator, locking at N = 30.5 + 2^-12. It starts 0.5%
* fast (vctrl 1.042 V) with the divider 1.5 ns ahead of its lock offset of 1 ns.
* The oscillator is 80 MHz/V through 3.05 GHz at 0.85 V.
.param fref=100e6 f0=3.05e9 kv=80e6 v0=0.85 icp=100u ibleed=10u
.option method=trap reltol=1e-3

vdd  vdd  0 {vdd}

* ---- reference
vref ref 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* ---- phase-domain oscillator and divider
ceps eps 0 1n
bmod modulus 0 v = (32*v(m5)+16*v(m4)+8*v(m3)+4*v(m2)+2*v(m1)+v(m0))/{vdd}
beps 0 eps i = 1n*((f0 + kv*(v(vctrl)-v0))/max(v(modulus),16) - fref)
bdiv div  0 v = {vdd/2}*(1+tanh(20*sin(2*pi*(fref*time + v(eps)))))
bclk mclk 0 v = {vdd/2}*(1+tanh(20*sin(2*pi*(fref*time + v(eps) + 0.03))))

* ---- co-simulated modulator
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model mash d_cosim simulation="ivlng" delay=180p
+ sim_args=["$ROOT/build/cosim/mash11_cosim.vvp" "+n_int0=30" "+frac0=8392704"
+           "+n_int1=30" "+frac1=8392704"]
vrst  rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
actl  [mclk rst_src 0] [dclk drst_n dsel] to_logic
amash [dclk drst_n dsel] [d5 d4 d3 d2 d1 d0] mash
adac  [d5 d4 d3 d2 d1 d0] [m5 m4 m3 m2 m1 m0] to_analog

* ---- behavioural detector, enabled on the first falling reference edge
venb  ensrc 0 pwl(0 0 10.2n 0 10.3n {vdd})
adet  [ref div ensrc] [dref ddiv den] to_logic
.model flop d_dff(clk_delay=100p reset_delay=100p)
.model and2 d_and(rise_delay=200p fall_delay=50p)
.model nand2 d_nand(rise_delay=1p fall_delay=1p)
aone  one pullup
.model pullup d_pullup
arst  [up dn] both and2
aclr  [den_n both] clear or2
.model or2 d_or(rise_delay=1p fall_delay=1p)
aenb  den den_n inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aup   one dref NULL clear up upb flop
adn   one ddiv NULL clear dn dnb flop
apump [up dn] [upa dna] to_pump
.model to_pump dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

* ---- behavioural pump and bleed into the real filter
bcp   0 pump_out i = {icp}*(v(upa)-v(dna))
ibl   pump_out 0 {ibleed}
xlf   pump_out c1 vctrl 0 loop_filter
cvar  vctrl 0 2.7p              ; varactor load, as the oscillator measures it at 1 MHz

* eps of -0.47 puts the first compared divider edge 0.5 ns before the reference
* once the fast start and the modulator have moved it.
.ic v(eps)=-0.47 v(vctrl)=1.042 v(c1)=1.042 v(pump_out)=1.042

.control
set num_threads=1
let wall_start = `cut -d' ' -f1 /proc/uptime`
tran 50p 7.005u 0 500p
wrdata reference.txt v(ref) v(div) v(vctrl)
let wall_s = `cut -d' ' -f1 /proc/uptime` - wall_start
echo "wall_s = $&wall_s"
.endc
.end
