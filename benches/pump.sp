olovar pump bench: detector, pump and filter in lock
* ==============================================================================
* pump.sp                        detector, pump and filter in lock
* ==============================================================================
.include $ROOT/cells/top/oscillator.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* tdiv     divider edge after the reference edge, set by the search below
* code     vctrl DAC code (0.4 to 1.3 V), 31 is about 0.85 V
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
.param vnom = {0.4 + code*0.9/63}

* Band and group that hold 3.05 GHz near vctrl 0.85 V at tt
.param band = 6
.param grp  = 2
.param bb3 = {floor(band/8)}  bb2 = {floor(band/4) - 2*floor(band/8)}
.param bb1 = {floor(band/2) - 2*floor(band/4)}  bb0 = {band - 2*floor(band/2)}
.param gg2 = {floor(grp/4)}  gg1 = {floor(grp/2) - 2*floor(grp/4)}  gg0 = {grp - 2*floor(grp/2)}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks and controls, each through a kit buffer
* ------------------------------------------------------------------------------
vref_s  ref_s  0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vdiv_s  div_s  0 pulse(0 {vdd} {tdiv} 100p 100p 4.9n 10n)
vpre_s  pre_s  0 pwl(0 {vdd} {run_pre} {vdd} {run_pre+100p} 0)
ven_s   en_s   0 pwl(0 0 {run_en} 0 {run_en+100p} {vdd})
vosc_s  osc_s  0 {osc_on*vdd}
vcmp_s  cmp_s  0 pulse(0 {vdd} 295n 100p 100p 2n 10n)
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
xbosc   osc_s  0 0 vdd vdd osc_en  sky130_fd_sc_hd__buf_2
xbcmp   cmp_s  0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbc5    c5_s   0 0 vdd vdd code5   sky130_fd_sc_hd__buf_2
xbc4    c4_s   0 0 vdd vdd code4   sky130_fd_sc_hd__buf_2
xbc3    c3_s   0 0 vdd vdd code3   sky130_fd_sc_hd__buf_2
xbc2    c2_s   0 0 vdd vdd code2   sky130_fd_sc_hd__buf_2
xbc1    c1_s   0 0 vdd vdd code1   sky130_fd_sc_hd__buf_2
xbc0    c0_s   0 0 vdd vdd code0   sky130_fd_sc_hd__buf_2
xbb3    b3_s   0 0 vdd vdd band3   sky130_fd_sc_hd__buf_2
xbb2    b2_s   0 0 vdd vdd band2   sky130_fd_sc_hd__buf_2
xbb1    b1_s   0 0 vdd vdd band1   sky130_fd_sc_hd__buf_2
xbb0    b0_s   0 0 vdd vdd band0   sky130_fd_sc_hd__buf_2
xbg2    g2_s   0 0 vdd vdd grp2    sky130_fd_sc_hd__buf_2
xbg1    g1_s   0 0 vdd vdd grp1    sky130_fd_sc_hd__buf_2
xbg0    g0_s   0 0 vdd vdd grp0    sky130_fd_sc_hd__buf_2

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
* Its output is held by vmeas. Preset stays open with vset at 0 V, the
* worst case for the preset gates' leakage.
.param mup = 0
.param mdn = 0
.param men = 1
vmup_s  mup_s  0 {mup*vdd}
vmdn_s  mdn_s  0 {mdn*vdd}
vmen_s  men_s  0 {men*vdd}
xbmup   mup_s  0 0 vdd vdd mup   sky130_fd_sc_hd__buf_2
xbmupb  mup    0 0 vdd vdd mupb  sky130_fd_sc_hd__inv_2
xbmdn   mdn_s  0 0 vdd vdd mdn   sky130_fd_sc_hd__buf_2
xbmdnb  mdn    0 0 vdd vdd mdnb  sky130_fd_sc_hd__inv_2
xbmen   men_s  0 0 vdd vdd men   sky130_fd_sc_hd__buf_2
xbmpre  0      0 0 vdd vdd mpre  sky130_fd_sc_hd__buf_2

xbiasm  vdd 0 vdd mib_cp mib_tail mib_cml mvb3 mvb2 mvb1 mvb0 bias
xcpm    vdd 0 mup mupb mdn mdnb mib_cp men mpre 0 mout mc1 cp
vmeas   mout 0 0.85

* bias loads that stand in for the oscillator tail and the buffer
xmtail  mib_tail mib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; tail mirror input
xmcml   mib_cml  mib_cml  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; buffer mirror input
cmc1    mc1 0 1p ; stands in for C1 on the unused preset gate

.ic v(pump_out)={vnom} v(c1)={vnom} v(vctrl)={vnom} v(outp)=0.9 v(outn)=0.5
.option method=trap reltol=1e-4

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set width=200
shell date +%s.%N > wall_start.txt
let wall0 = 0

* ---- static currents, vctrl 0.4 to 1.3 V
alterparam mup = 1
alterparam mdn = 0
reset
dc vmeas 0.4 1.3 0.1
let iup_out = -i(vmeas)
alterparam mup = 0
reset
dc vmeas 0.4 1.3 0.1
let ibleed = i(vmeas)
alterparam mdn = 1
reset
dc vmeas 0.4 1.3 0.1
let idn_out = i(vmeas)
let iup = dc1.iup_out + dc2.ibleed
let idn = dc3.idn_out - dc2.ibleed
let mis = 100*(iup - idn)/(0.5*(iup + idn))
let amis = abs(mis)
let mis_max = vecmax(amis)
let iup_1v3 = iup[9]*1e6
let icp = 0.5*(iup[4] + iup[5])
let ibl = 0.5*(dc2.ibleed[4] + dc2.ibleed[5])
echo "mismatch_0v4_pct = $&mis[0]"
echo "mismatch_0v7_pct = $&mis[3]"
echo "mismatch_1v0_pct = $&mis[6]"
echo "mismatch_1v3_pct = $&mis[9]"
echo "mismatch_max_pct = $&mis_max"
echo "iup_1v3_ua = $&iup_1v3"
let icp_ua = icp*1e6
let ibleed_ua = ibl*1e6
echo "icp_ua = $&icp_ua"
echo "ibleed_ua = $&ibleed_ua"

* ---- disabled leakage at 0.85 V
alterparam mdn = 0
alterparam men = 0
reset
op
let leak = abs(i(vmeas))*1e9
echo "leak_off_na = $&leak"

* ---- lock search: one correction of tdiv from the drift of C1
* Each reference period the net charge Icp*(up - down) - Ibleed*T must be zero.
alterparam men = 1
alterparam tdiv = 1.0n
reset
tran 5p 205n 0 20p
let va = -1
let vb = -1
meas tran va avg v(c1) from=105n to=145n
meas tran vb avg v(c1) from=165n to=205n
if va < 0 | vb < 0
  echo "error: drift measure failed"
  quit 1
end
let slope = (vb - va)/60n
let ctot = 124p
let tdiv2 = 1.0n - slope*ctot*10n/icp
let tdiv2_ns = tdiv2*1e9
alterparam tdiv = $&tdiv2
reset

* ---- lock run
tran 5p 305n 0 20p
let vc = -1
let vd = -1
let wdn = -1
let wup = -1
let qc = -1
meas tran vc avg v(c1) from=145n to=225n
meas tran vd avg v(c1) from=225n to=285n
meas tran wdn trig v(dn) val=0.9 rise=20 targ v(dn) val=0.9 fall=20
meas tran wup trig v(up) val=0.9 rise=20 targ v(up) val=0.9 fall=20
meas tran qc find v(cmp_q) at=300n
if vc < 0 | vd < 0 | wdn < 0 | wup < 0 | qc < 0
  echo "error: lock run measure failed"
  quit 1
end
let drift = (vd - vc)/70n*1e-3
let wdn_ps = wdn*1e12
let wup_ps = wup*1e12
let cmpq = qc > 0.9
echo "lock_offset_ns = $&tdiv2_ns"
echo "drift_mv_per_us = $&drift"
echo "pfd_reset_ps = $&wdn_ps"
echo "up_pulse_ps = $&wup_ps"
echo "vctrl_lock_v = $&vd"
echo "cmp_q = $&cmpq"
wrdata lock.txt v(vctrl)

* ---- oscillator gain from two DAC codes through the preset gates
alterparam run_pre = 1
alterparam run_en = 1
alterparam osc_on = 1
alterparam code = 24
reset
tran 4p 16n 0 5p
let t1a = -1
let t1b = -1
meas tran t1a when v(outp,outn)=0 rise=10
meas tran t1b when v(outp,outn)=0 rise=40
meas tran v1 avg v(vctrl) from=5n to=16n
if t1a < 0 | t1b < 0
  echo "error: oscillator did not run at code 24"
  quit 1
end
let f1 = 30/(t1b - t1a)
alterparam code = 39
reset
tran 4p 16n 0 5p
let t2a = -1
let t2b = -1
meas tran t2a when v(outp,outn)=0 rise=10
meas tran t2b when v(outp,outn)=0 rise=40
meas tran v2 avg v(vctrl) from=5n to=16n
if t2a < 0 | t2b < 0
  echo "error: oscillator did not run at code 39"
  quit 1
end
let f2 = 30/(t2b - t2a)
let kvco = (f2 - f1)/(v2 - v1)
let kvco_mhz = kvco*1e-6
let f1_ghz = f1*1e-9
let f2_ghz = f2*1e-9
echo "f_low_code_ghz = $&f1_ghz"
echo "f_high_code_ghz = $&f2_ghz"
echo "kvco_mhz_per_v = $&kvco_mhz"
let tstart = 145n
print kvco tstart > pump_kvco.txt

shell date +%s.%N > wall_end.txt
.endc
.end
