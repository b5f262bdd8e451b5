olovar pump bench: detector, pump, filter and vctrl restore at one corner
* ==============================================================================
* pump.sp                        detector, pump, filter and restore path
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

* ------------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------------
* code     vctrl DAC code nearest the calibrated lock voltage
* vlock    lock voltage from the calibration's fit
* tdiv     divider edge after the reference edge, set from the static currents
* pre0     preset level at the start, pre_on and pre_off its rise and fall
* en_at    pump and detector enable, half0 and half_off the DAC's half step
* cmp_at   first comparator clock, vhold the voltage held on C1
* clk_at   first reference edge
.param code     = @CODE@
.param vlock    = @VLOCK@
.param tdiv     = 1.0n
.param pre0     = {vdd}
.param pre_on   = 1n
.param pre_off  = 40n
.param en_at    = 45n
.param half0    = 0
.param half_off = 1n
.param cmp_at   = 1
.param clk_at   = 0
.param vhold    = {vdd*(24.5 + code)/114.5}
.param k5 = {floor(code/32)}       k4 = {floor(code/16) - 2*floor(code/32)}
.param k3 = {floor(code/8) - 2*floor(code/16)}  k2 = {floor(code/4) - 2*floor(code/8)}
.param k1 = {floor(code/2) - 2*floor(code/4)}   k0 = {code - 2*floor(code/2)}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------------------------
vref_s  ref_s  0 pulse(0 {vdd} {clk_at} 100p 100p 4.9n 10n)
vdiv_s  div_s  0 pulse(0 {vdd} {clk_at+tdiv} 100p 100p 4.9n 10n)
vpre_s  pre_s  0 pwl(0 {pre0} {pre_on} {pre0} {pre_on+100p} {vdd} {pre_off} {vdd} {pre_off+100p} 0)
ven_s   en_s   0 pwl(0 0 {en_at} 0 {en_at+100p} {vdd})
vhalf_s half_s 0 pwl(0 {half0} {half_off} {half0} {half_off+100p} 0)
vcmp_s  cmp_s  0 pulse(0 {vdd} {cmp_at} 100p 100p @THIGH@ @TBIT@)

* The code bits are plain levels that the record's control loop alters.
vc5_s   c5_s   0 dc {k5*vdd}
vc4_s   c4_s   0 dc {k4*vdd}
vc3_s   c3_s   0 dc {k3*vdd}
vc2_s   c2_s   0 dc {k2*vdd}
vc1_s   c1_s   0 dc {k1*vdd}
vc0_s   c0_s   0 dc {k0*vdd}

xbref   ref_s  0 0 vdd vdd ref      sky130_fd_sc_hd__buf_2
xbdiv   div_s  0 0 vdd vdd div      sky130_fd_sc_hd__buf_2
xbpre   pre_s  0 0 vdd vdd preset   sky130_fd_sc_hd__buf_2
xben    en_s   0 0 vdd vdd en       sky130_fd_sc_hd__buf_2
xbhalf  half_s 0 0 vdd vdd dac_half sky130_fd_sc_hd__buf_2
xbcmp   cmp_s  0 0 vdd vdd cmp_clk  sky130_fd_sc_hd__buf_2
xbc5    c5_s   0 0 vdd vdd code5    sky130_fd_sc_hd__buf_2
xbc4    c4_s   0 0 vdd vdd code4    sky130_fd_sc_hd__buf_2
xbc3    c3_s   0 0 vdd vdd code3    sky130_fd_sc_hd__buf_2
xbc2    c2_s   0 0 vdd vdd code2    sky130_fd_sc_hd__buf_2
xbc1    c1_s   0 0 vdd vdd code1    sky130_fd_sc_hd__buf_2
xbc0    c0_s   0 0 vdd vdd code0    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Loop under test
* ------------------------------------------------------------------------------
* The oscillator stays off. Its varactors load vctrl, and its gain comes from
* the calibration's own runs at this corner.
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xpfd  vdd 0 ref div en up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb ib_cp en preset vset pump_out c1 cp
xlf   pump_out c1 vctrl 0 loop_filter
xdac  vdd 0 code5 code4 code3 code2 code1 code0 vdd dac_half vset vdac
xcmp  vdd 0 cmp_clk c1 vset cmp_q comparator
xosc  vdd 0 vctrl @BAND@ @GROUP@
+     vb_var3 vb_var2 vb_var1 vb_var0 ib_tail 0 outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk  clk 0 30f ; first divider cell and gate input, est.

cw_up       up       0 4f  ; est. wire
cw_upb      upb      0 4f  ; est. wire
cw_dn       dn       0 4f  ; est. wire
cw_dnb      dnb      0 4f  ; est. wire
cw_pump_out pump_out 0 10f ; est. wire
cw_vset     vset     0 15f ; est. wire
cw_ib_cp    ib_cp    0 10f ; est. wire
cw_cmp_q    cmp_q    0 5f  ; est. wire, the logic's input

* ------------------------------------------------------------------------------
* Pump copy for the static currents
* ------------------------------------------------------------------------------
* vmeas holds the copy's output. Preset stays open with vset at 0 V, the worst
* case for the preset gates' leakage.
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
vmeas   mout 0 {vlock}
cmc1    mc1 0 1p ; holds the copy's unused c1 port

* The copy's tail and buffer outputs feed their own consumers, held off so
* that only their mirror diodes draw current. The coil model closes the core.
xcorem  vdd 0 moutp moutn mib_tail 0 vco_core
lcoilm  moutp mcoil 1.0n
rcoilm  mcoil moutn 1.885
xcmlm   vdd 0 0 0 mib_cml 0 mclk cml2cmos
cmclk   mclk 0 30f ; est. wire

.ic v(pump_out)={vhold} v(c1)={vhold} v(vctrl)={vhold}
.option method=trap klu

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set width=200

* ---- static currents at vctrl 0.4 to 1.3 V in 0.225 V steps, and at vlock
* i(vmeas) is the current that the copy pushes into vmeas.
alterparam mup = 1
reset
dc vmeas 0.4 1.31 0.225
let i_up = i(vmeas)
op
let iu_lock = i(vmeas)
alterparam mup = 0
reset
dc vmeas 0.4 1.31 0.225
let i_idle = i(vmeas)
op
let ii_lock = i(vmeas)
alterparam mdn = 1
reset
dc vmeas 0.4 1.31 0.225
let i_dn = i(vmeas)

* the earlier sweeps and points are read back from their plots
let i_up = dc1.i_up
let i_idle = dc2.i_idle
let iu_lock = op1.iu_lock
let ii_lock = op2.ii_lock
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
let icp = iu_lock - ii_lock
let ibl = -ii_lock
let icp_ua = icp*1e6
let ibl_ua = ibl*1e6
if icp le 0 | ibl le 0
  echo "error: the pump or its bleed gives no current at the lock voltage"
  quit 1
end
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
if tdiv_ns lt 0.2 | tdiv_ns gt 4
  echo "error: lock offset of $&tdiv_ns ns is outside 0.2 to 4 ns"
  quit 1
end
set tdiv = "$&tdiv"
set icp = "$&icp"
echo "lock_offset_ns = $&tdiv_ns"

* ---- disabled leakage at the lock voltage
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
meas tran va avg v(c1) from=105n to=145n
meas tran vb avg v(c1) from=145n to=185n
let half = v(vdd)[0]/2
meas tran wdn trig v(dn) val=$&half rise=12 targ v(dn) val=$&half fall=12
meas tran wup trig v(up) val=$&half rise=12 targ v(up) val=$&half fall=12
if va lt 0 | vb lt 0 | wdn lt 0 | wup lt 0
  echo "error: a lock run measure failed"
  quit 1
end

* residual drift, as the divider delay that would cancel it (C about 124 pF)
let slope = (vb - va)/40n
let resid_ps = -slope*124p*10n/$icp*1e12
let drift = slope*1e-3
let wdn_ps = wdn*1e12
let wup_ps = wup*1e12
echo "drift_mv_per_us = $&drift"
echo "lock_residual_ps = $&resid_ps"
echo "pfd_reset_ps = $&wdn_ps"
echo "up_pulse_ps = $&wup_ps"
echo "vctrl_lock_v = $&vb"
wrdata pump_lock.txt v(vctrl)

* ---- vctrl record and restore
* The pump stays disabled and the clocks stop, since nothing here uses them
* and their edges would set the time step. Each record is a 6-bit successive approximation
* with dac_half high, driven from here: the run stops after each comparator
* clock, q is read and the next trial code is altered in.
alterparam pre0 = 0
alterparam pre_on = @PRE_ON@
alterparam pre_off = @PRE_OFF@
alterparam en_at = 1
alterparam half0 = @VDD@
alterparam half_off = @HALF_OFF@
alterparam cmp_at = @CMP_AT@
alterparam clk_at = 1
@RESTORE@
.endc
.end
