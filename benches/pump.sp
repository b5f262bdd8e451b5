olovar pump bench: detector, pump and filter in lock
* ==============================================================================
* pump.sp                        detector, pump and filter in lock
* ==============================================================================
.include $ROOT/cells/top/oscillator.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* tdiv     divider edge after the reference edge, set from the static currents
* code     vctrl DAC code, vdd*(28 + code)/126, so 31 is 0.84 V at 1.8 V
* run_pre  time at which preset is released, run_en at which the loop is enabled
* osc_on   1 runs the oscillator, 0 leaves its varactors as the vctrl load
.param tdiv    = 1.0n
.param code    = 31
.param run_pre = 40n
.param run_en  = 45n
.param osc_on  = 0
.param k5 = {floor(code/32)}       k4 = {floor(code/16) - 2*floor(code/32)}
.param k3 = {floor(code/8) - 2*floor(code/16)}  k2 = {floor(code/4) - 2*floor(code/8)}
.param k1 = {floor(code/2) - 2*floor(code/4)}   k0 = {code - 2*floor(code/2)}
.param vnom = {vdd*(28 + code)/126}

* Band and group that hold 3.05 GHz near vctrl 0.85 V at tt, gain about 90 MHz/V
.param band = 6
.param grp  = 1
.param bb3 = {floor(band/8)}  bb2 = {floor(band/4) - 2*floor(band/8)}
.param bb1 = {floor(band/2) - 2*floor(band/4)}  bb0 = {band - 2*floor(band/2)}
.param gg2 = {floor(grp/4)}  gg1 = {floor(grp/2) - 2*floor(grp/4)}  gg0 = {grp - 2*floor(grp/2)}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
vref_s  ref_s  0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vdiv_s  div_s  0 pulse(0 {vdd} {tdiv} 100p 100p 4.9n 10n)
vpre_s  pre_s  0 pwl(0 {vdd} {run_pre} {vdd} {run_pre+100p} 0)
ven_s   en_s   0 pwl(0 0 {run_en} 0 {run_en+100p} {vdd})
vosc_s  osc_s  0 {osc_on*vdd}
vcmp_s  cmp_s  0 pulse(0 {vdd} 175n 100p 100p 4n 10n)
vc5_s   c5_s   0 {k5*vdd}
vc4_s   c4_s   0 {k4*vdd}
vc3_s   c3_s   0 {k3*vdd}
vc2_s   c2_s   0 {k2*vdd}
vc1_s   c1_s   0 {k1*vdd}
vc0_s   c0_s   0 {k0*vdd}
vb3_s   b3_s   0 {bb3*vdd}
vb2_s   b2_s   0 {bb2*vdd}
vb1_s   b1_s   0 {bb1*vdd}
vb0_s   b0_s   0 {bb0*vdd}
vg2_s   g2_s   0 {gg2*vdd}
vg1_s   g1_s   0 {gg1*vdd}
vg0_s   g0_s   0 {gg0*vdd}

xbref   ref_s  0 0 vdd vdd ref     sky130_fd_sc_hd__buf_2
xbdiv   div_s  0 0 vdd vdd div     sky130_fd_sc_hd__buf_2
xbpre   pre_s  0 0 vdd vdd preset  sky130_fd_sc_hd__buf_2
xben    en_s   0 0 vdd vdd en      sky130_fd_sc_hd__buf_2
xbcmp   cmp_s  0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* Static levels go through 1 kOhm, the output resistance of a small kit driver.
rs_osc_en   osc_s  osc_en   1k
rs_code5    c5_s   code5    1k
rs_code4    c4_s   code4    1k
rs_code3    c3_s   code3    1k
rs_code2    c2_s   code2    1k
rs_code1    c1_s   code1    1k
rs_code0    c0_s   code0    1k
rs_band3    b3_s   band3    1k
rs_band2    b2_s   band2    1k
rs_band1    b1_s   band1    1k
rs_band0    b0_s   band0    1k
rs_grp2     g2_s   grp2     1k
rs_grp1     g1_s   grp1     1k
rs_grp0     g0_s   grp0     1k

* ------------------------------------------------------------------------------
* Loop under test
* ------------------------------------------------------------------------------
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xpfd  vdd 0 ref div en up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb ib_cp en preset vset pump_out c1 cp
xlf   pump_out c1 vctrl 0 loop_filter
xdac  vdd 0 code5 code4 code3 code2 code1 code0 vdd vset vdac
xcmp  vdd 0 cmp_clk c1 vset cmp_q comparator
xosc  vdd 0 vctrl band3 band2 band1 band0 grp2 grp1 grp0
+     vb_var3 vb_var2 vb_var1 vb_var0 ib_tail osc_en outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 30f ; first divider cell and gate input, est.

cw_up       up       0 4f  ; est. wire
cw_upb      upb      0 4f  ; est. wire
cw_dn       dn       0 4f  ; est. wire
cw_dnb      dnb      0 4f  ; est. wire
cw_pump_out pump_out 0 10f ; est. wire
cw_vset     vset     0 15f ; est. wire
cw_ib_cp    ib_cp    0 10f ; est. wire

* ------------------------------------------------------------------------------
* Pump copy for the static currents
* ------------------------------------------------------------------------------
* vmeas holds its output. Preset stays open with vset at 0 V, the worst case
* for the preset gates' leakage.
.param mup = 0
.param mdn = 0
.param men = 1
vmup_s  mup_s  0 {mup*vdd}
vmdn_s  mdn_s  0 {mdn*vdd}
vmupb_s mupb_s 0 {vdd - mup*vdd}
vmdnb_s mdnb_s 0 {vdd - mdn*vdd}
vmen_s  men_s  0 {men*vdd}
rs_mup      mup_s  mup      1k
rs_mupb     mupb_s mupb     1k
rs_mdn      mdn_s  mdn      1k
rs_mdnb     mdnb_s mdnb     1k
rs_men      men_s  men      1k

xbiasm  vdd 0 vdd mib_cp mib_tail mib_cml mvb3 mvb2 mvb1 mvb0 bias
xcpm    vdd 0 mup mupb mdn mdnb mib_cp men 0 0 mout mc1 cp
vmeas   mout 0 0.85

* Next-stage inputs on the copy's bias outputs
xmtail  mib_tail mib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; oscillator tail mirror input
xmcml   mib_cml  mib_cml  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; buffer mirror input
cmc1    mc1 0 1p ; holds the copy's unused c1 port

.ic v(pump_out)={vnom} v(c1)={vnom} v(vctrl)={vnom} v(outp)=0.9 v(outn)=0.5
.option method=trap klu

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set width=200
shell 'date +%s.%N > wall_start.txt'

* ---- static currents at vctrl 0.4 to 1.3 V in 0.225 V steps
* i(vmeas) is the current that the copy pushes into vmeas.
alterparam mup = 1
reset
dc vmeas 0.4 1.31 0.225
let i_up = i(vmeas)
alterparam mup = 0
reset
dc vmeas 0.4 1.31 0.225
let i_idle = i(vmeas)
alterparam mdn = 1
reset
dc vmeas 0.4 1.31 0.225
let i_dn = i(vmeas)

* the first two sweeps are read back from their plots, dc1 and dc2
let i_up = dc1.i_up
let i_idle = dc2.i_idle
let points = length(i_dn)
if points ne 5
  echo "error: the static sweep gave $&points points, not 5"
  quit 1
end
let iup = i_up - i_idle
let idn = i_idle - i_dn
let mis = 100*(iup - idn)/(0.5*(iup + idn))
let mis_max = vecmax(abs(mis))
let m04 = mis[0]
let m06 = mis[1]
let m085 = mis[2]
let m11 = mis[3]
let m13 = mis[4]
let iup13 = iup[4]*1e6
let icp = iup[2]
let ibl = -i_idle[2]
let icp_ua = icp*1e6
let ibl_ua = ibl*1e6
echo "mismatch_0v4_pct = $&m04"
echo "mismatch_0v625_pct = $&m06"
echo "mismatch_0v85_pct = $&m085"
echo "mismatch_1v075_pct = $&m11"
echo "mismatch_1v3_pct = $&m13"
echo "mismatch_max_pct = $&mis_max"
echo "iup_1v3_ua = $&iup13"
echo "icp_ua = $&icp_ua"
echo "ibleed_ua = $&ibl_ua"

* ---- lock offset from the bleed
* The net charge per period, Icp*(up - down) - Ibleed*T, is zero when the
* divider edge trails the reference by Ibleed*T/Icp.
let tdiv = ibl*10n/icp
let tdiv_ns = tdiv*1e9
set tdiv = "$&tdiv"
set icp = "$&icp"
echo "lock_offset_ns = $&tdiv_ns"

* ---- disabled leakage at 0.85 V
alterparam mdn = 0
alterparam men = 0
reset
op
let leak = abs(i(vmeas))*1e9
echo "leak_off_na = $&leak"

* ---- lock run
alterparam men = 1
alterparam tdiv = $tdiv
reset
tran 5p 185n 0 50p
let va = -1
let vb = -1
let wdn = -1
let wup = -1
let qc = -1
meas tran va avg v(c1) from=105n to=145n
meas tran vb avg v(c1) from=145n to=185n
let half = v(vdd)[0]/2
meas tran wdn trig v(dn) val=$&half rise=12 targ v(dn) val=$&half fall=12
meas tran wup trig v(up) val=$&half rise=12 targ v(up) val=$&half fall=12
meas tran qc find v(cmp_q) at=184n
if va lt 0 | vb lt 0 | wdn lt 0 | wup lt 0 | qc lt 0
  echo "error: a lock run measure failed"
  quit 1
end

* residual drift, as the divider delay that would cancel it (C about 124 pF)
let slope = (vb - va)/40n
let resid_ps = -slope*124p*10n/$icp*1e12
let drift = slope*1e-3
let wdn_ps = wdn*1e12
let wup_ps = wup*1e12
let cmpq = qc gt half
echo "drift_mv_per_us = $&drift"
echo "lock_residual_ps = $&resid_ps"
echo "pfd_reset_ps = $&wdn_ps"
echo "up_pulse_ps = $&wup_ps"
echo "vctrl_lock_v = $&vb"
echo "cmp_q = $&cmpq"
wrdata pump_lock.txt v(vctrl)

* ---- oscillator gain, vctrl set by the DAC through the preset gates
alterparam run_pre = 1
alterparam run_en = 1
alterparam osc_on = 1
alterparam code = 24
reset
tran 5p 12n 0 6p
let t1a = -1
let t1b = -1
let v1 = -1
meas tran t1a when v(outp)=v(outn) rise=10
meas tran t1b when v(outp)=v(outn) rise=30
meas tran v1 avg v(vctrl) from=3n to=12n
if t1a lt 0 | t1b lt 0 | v1 lt 0
  echo "error: oscillator did not run at code 24"
  quit 1
end
let f1 = 20/(t1b - t1a)
set f1 = "$&f1"
set v1 = "$&v1"
alterparam code = 39
reset
tran 5p 12n 0 6p
let t2a = -1
let t2b = -1
let v2 = -1
meas tran t2a when v(outp)=v(outn) rise=10
meas tran t2b when v(outp)=v(outn) rise=30
meas tran v2 avg v(vctrl) from=3n to=12n
if t2a lt 0 | t2b lt 0 | v2 lt 0
  echo "error: oscillator did not run at code 39"
  quit 1
end
let f2 = 20/(t2b - t2a)
let kvco = (f2 - $f1)/(v2 - $v1)
let kvco_mhz = kvco*1e-6
let f1_ghz = $f1*1e-9
let f2_ghz = f2*1e-9
let vl = $v1
echo "osc_low_ghz = $&f1_ghz"
echo "osc_high_ghz = $&f2_ghz"
echo "osc_low_vctrl_v = $&vl"
echo "osc_high_vctrl_v = $&v2"
echo "kvco_mhz_per_v = $&kvco_mhz"
let tstart = 125n
print kvco tstart > pump_kvco.txt

shell 'date +%s.%N > wall_end.txt'
.endc
.end
