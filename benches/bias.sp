bias bench
* ==============================================================================
* bias.sp                        bias currents, string taps and Icp*R1
* ==============================================================================

.option method=trap

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vss  vss 0 0
* en rises at 0.5 us so the run shows standby and start-up
ven  en_src 0 pwl(0 0 0.5u 0 0.5001u {vdd})
xbuf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Bias block
* ------------------------------------------------------------------------------
xdut vdd vss en cp_m tail_m cml_m vb_var3 vb_var2 vb_var1 vb_var0 bias

* ------------------------------------------------------------------------------
* Consumers, each behind an ammeter
* ------------------------------------------------------------------------------
* The consumers run from their own supply so that the bias's power is its own.
* The pump is enabled and idle with its output held at 0.85 V. The oscillator
* core and the buffer are held off, which leaves their mirror diodes on the
* bias outputs and keeps a 3 GHz oscillation out of a 6 us run.
vload load 0 {vdd}
vicp  cp_d   cp_m   0
vitl  tail_d tail_m 0
vicml cml_d  cml_m  0
xcp   load 0 0 load 0 load cp_d load 0 0 cp_out cp_c1 cp
vout  cp_out 0 0.85
ccpc1 cp_c1  0 1p ; holds the pump's unused c1 port
xcore load 0 outp outn tail_d 0 vco_core
lcoil outp coilm 1.0n
rcoil coilm outn 1.885
xcml  load 0 0 0 cml_d 0 cml_clk cml2cmos
cclk  cml_clk 0 30f ; est. wire

* ------------------------------------------------------------------------------
* R1 replica
* ------------------------------------------------------------------------------
* Two units in series, 15.9 kohm at tt, as the loop filter's R1
vr1  r1a 0 1
xr1a r1a r1b 0 sky130_fd_pr__res_high_po_0p35 l=7
xr1b r1b 0   0 sky130_fd_pr__res_high_po_0p35 l=7

* ------------------------------------------------------------------------------
* Tap loads
* ------------------------------------------------------------------------------
cl3 vb_var3 0 0.2p ; est. varactor bias chains
cl2 vb_var2 0 0.2p ; est. varactor bias chains
cl1 vb_var1 0 0.2p ; est. varactor bias chains
cl0 vb_var0 0 0.2p ; est. varactor bias chains

.control
set num_threads=1
shell python3 -c "import time; open('wall.txt', 'w').write(repr(time.time()))"

* 0.5 us in standby, then start-up and settling
tran 2n 6u

* A failed measure leaves its vector undefined, so the lets below stop the run
* with an error rather than print a stale number.
meas tran i_stby avg i(vdd)    from=0.2u to=0.45u
meas tran i_on   avg i(vdd)    from=5u   to=6u
meas tran v_sup  avg v(vdd)    from=5u   to=6u
meas tran i_cp   avg i(vicp)   from=5u   to=6u
meas tran i_tl   avg i(vitl)   from=5u   to=6u
meas tran i_cml  avg i(vicml)  from=5u   to=6u
meas tran v3     avg v(vb_var3) from=5u  to=6u
meas tran v2     avg v(vb_var2) from=5u  to=6u
meas tran v1     avg v(vb_var1) from=5u  to=6u
meas tran v0     avg v(vb_var0) from=5u  to=6u
meas tran ir1    avg i(vr1)    from=5u   to=6u
let level = 0.9*i_tl
meas tran t_settle when i(vitl)=$&level rise=1

let ib_cp_ua   = i_cp*1e6
let ib_tail_ua = i_tl*1e6
let ib_cml_ua  = i_cml*1e6
let r1         = -1/ir1
let r1_kohm    = r1/1e3
let icp_r1     = 5*i_cp*r1
let standby_uw = -i_stby*v_sup*1e6
let on_mw      = -i_on*v_sup*1e3
let start_us   = t_settle*1e6 - 0.5

echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_tail_ua = $&ib_tail_ua"
echo "ib_cml_ua = $&ib_cml_ua"
echo "vb_var3_v = $&v3"
echo "vb_var2_v = $&v2"
echo "vb_var1_v = $&v1"
echo "vb_var0_v = $&v0"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1"
echo "standby_uw = $&standby_uw"
echo "power_mw = $&on_mw"
echo "start_us = $&start_us"
shell python3 -c "import time; s = chr(32); print('wall_s' + s + '=' + s + '%.2f' % (time.time() - float(open('wall.txt').read())))"
.endc
.end
