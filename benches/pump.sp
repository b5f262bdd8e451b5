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
* The bench runs this deck three times: 0 for the static currents, 1 for the
* lock run and 2 for the record and restore. Each run places only the parts
* that it drives, so its operating point and time steps carry no idle copy
* of the others.
* vlock    lock voltage from the calibration's fit
* vhold    the lock run's start on C1, the DAC tap nearest vlock
* tdiv     divider edge after the reference edge, from the static currents
.param vlock = @VLOCK@
.param vhold = @VHOLD@
.param tdiv  = @TDIV@
.param mup   = 0
.param mdn   = 0
.param men   = 1

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Parts of this run
* ------------------------------------------------------------------------------
@PARTS@

* ------------------------------------------------------------------------------
* Pump copy for the static currents
* ------------------------------------------------------------------------------
* vmeas holds the copy's output. Preset stays open with vset at 0 V, the worst
* case for the preset gates' leakage.
vmup_s  mup_s  0 {mup*vdd}
vmdn_s  mdn_s  0 {mdn*vdd}
vmupb_s mupb_s 0 {vdd - mup*vdd}
vmdnb_s mdnb_s 0 {vdd - mdn*vdd}
vmen_s  men_s  0 {men*vdd}
vmeas   mout   0 {vlock}

.subckt pump_copy vdd mup_s mupb_s mdn_s mdnb_s men_s mout
rs_mup  mup_s  mup  1k
rs_mupb mupb_s mupb 1k
rs_mdn  mdn_s  mdn  1k
rs_mdnb mdnb_s mdnb 1k
rs_men  men_s  men  1k
xbias   vdd 0 vdd ib_cp ib_tail ib_cml vb3 vb2 vb1 vb0 bias
xcp     vdd 0 mup mupb mdn mdnb ib_cp men 0 0 mout c1 cp
cc1     c1 0 1p ; holds the copy's unused c1 port
* The tail and buffer outputs feed their own consumers, held off so that
* only their mirror diodes draw current. The coil model closes the core.
xcore   vdd 0 outp outn ib_tail 0 vco_core
lcoil   outp coil 1.0n
rcoil   coil outn 1.885
xcml    vdd 0 0 0 ib_cml 0 clk cml2cmos
cclk    clk 0 30f ; est. wire
.ends pump_copy

* ------------------------------------------------------------------------------
* Clocks, controls and held voltage
* ------------------------------------------------------------------------------
* Each run sets its own waveforms. The code bits are plain levels that the
* record's control loop alters at each decision.
vref_s  ref_s   0 @REF@
vdiv_s  div_s   0 @DIV@
ven_s   en_s    0 @EN@
vpre_s  pre_s   0 @PRESET@
vhalf_s half_s  0 @HALF@
vden_s  den_s   0 @DEN@
vcmp_s  cmp_s   0 @CMP@
vhold_s hold_v  0 @HOLD@
vhon_s  hold_on 0 @HOLD_ON@
vc5_s   c5_s    0 {vdd}
vc4_s   c4_s    0 0
vc3_s   c3_s    0 0
vc2_s   c2_s    0 0
vc1_s   c1_s    0 0
vc0_s   c0_s    0 0
xben    en_s  0 0 vdd vdd en     sky130_fd_sc_hd__buf_2
xbpre   pre_s 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Detector for the lock run
* ------------------------------------------------------------------------------
.subckt detector vdd ref_s div_s en up upb dn dnb
xbref   ref_s 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv   div_s 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xpfd    vdd 0 ref div en up upb dn dnb pfd
.ends detector

* ------------------------------------------------------------------------------
* Record path: DAC and comparator
* ------------------------------------------------------------------------------
* The detector's outputs rest with the pump disabled, and the DAC's tap
* reaches C1 through the pump's preset switches. As in the logic, the DAC is
* enabled as each record starts.
.subckt record_path vdd den_s half_s cmp_s c5_s c4_s c3_s c2_s c1_s c0_s vset c1 cmp_q
+ up upb dn dnb
vup     up   0 0
vupb    upb  0 {vdd}
vdn     dn   0 0
vdnb    dnb  0 {vdd}
xbden   den_s  0 0 vdd vdd dac_en   sky130_fd_sc_hd__buf_2
xbhalf  half_s 0 0 vdd vdd dac_half sky130_fd_sc_hd__buf_2
xbcmp   cmp_s  0 0 vdd vdd cmp_clk  sky130_fd_sc_hd__buf_2
xbc5    c5_s   0 0 vdd vdd code5    sky130_fd_sc_hd__buf_2
xbc4    c4_s   0 0 vdd vdd code4    sky130_fd_sc_hd__buf_2
xbc3    c3_s   0 0 vdd vdd code3    sky130_fd_sc_hd__buf_2
xbc2    c2_s   0 0 vdd vdd code2    sky130_fd_sc_hd__buf_2
xbc1    c1_s   0 0 vdd vdd code1    sky130_fd_sc_hd__buf_2
xbc0    c0_s   0 0 vdd vdd code0    sky130_fd_sc_hd__buf_2
xdac    vdd 0 code5 code4 code3 code2 code1 code0 dac_en dac_half vset vdac
xcmp    vdd 0 cmp_clk c1 vset cmp_q comparator
cw_cmp_q cmp_q 0 5f ; est. wire, the logic's input
.ends record_path

* ------------------------------------------------------------------------------
* Loop under test
* ------------------------------------------------------------------------------
* The oscillator stays off. Its varactors load vctrl, and its gain comes from
* the calibration's own runs at this corner. C1, the pump output and vctrl
* follow hold_v while hold_on is high, which gives both runs a defined
* operating point where .ic would not hold.
.subckt loop vdd en preset up upb dn dnb vset pump_out c1 vctrl hold_v hold_on
xbias   vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xcp     vdd 0 up upb dn dnb ib_cp en preset vset pump_out c1 cp
xlf     pump_out c1 vctrl 0 loop_filter
xosc    vdd 0 vctrl @BAND@ @GROUP@
+       vb_var3 vb_var2 vb_var1 vb_var0 ib_tail 0 outp outn oscillator
xcml    vdd 0 outp outn ib_cml vdd clk cml2cmos
cclk    clk 0 30f ; first divider cell and gate input, est.
shc1    c1       hold_v hold_on 0 holdsw
shout   pump_out hold_v hold_on 0 holdsw
shvctrl vctrl    hold_v hold_on 0 holdsw

cw_up       up       0 4f  ; est. wire
cw_upb      upb      0 4f  ; est. wire
cw_dn       dn       0 4f  ; est. wire
cw_dnb      dnb      0 4f  ; est. wire
cw_pump_out pump_out 0 10f ; est. wire
cw_vset     vset     0 15f ; est. wire
cw_ib_cp    ib_cp    0 10f ; est. wire
.ends loop

.model holdsw sw vt={vdd/2} vh=0.1 ron=100 roff=1e14
.option method=trap klu

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set width=200
let run = @RUN@

* ---- static currents at vctrl 0.4 to 1.3 V in 0.225 V steps, and at vlock
* i(vmeas) is the current that the copy pushes into vmeas.
if run eq 0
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

  * lock offset from the bleed: the net charge per period,
  * Icp*(up - down) - Ibleed*T, is zero when the divider edge trails the
  * reference by Ibleed*T/Icp
  let tdiv_ns = ibl*10n/icp*1e9
  if tdiv_ns lt 0.2 | tdiv_ns gt 4
    echo "error: lock offset of $&tdiv_ns ns is outside 0.2 to 4 ns"
    quit 1
  end
  echo "lock_offset_ns = $&tdiv_ns"

  * disabled leakage at the lock voltage
  alterparam mdn = 0
  alterparam men = 0
  reset
  op
  let leak = abs(i(vmeas))*1e9
  echo "leak_off_na = $&leak"
end

* ---- lock run
* C1 is held at vhold until 40 ns and the pump is enabled at 45 ns.
if run eq 1
  save v(c1) v(up) v(dn) v(vctrl) v(vdd)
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
  let resid_ps = -slope*124p*10n/@ICP@*1e12
  let drift = slope*1e-3
  let wdn_ps = wdn*1e12
  let wup_ps = wup*1e12
  echo "drift_mv_per_us = $&drift"
  echo "lock_residual_ps = $&resid_ps"
  echo "pfd_reset_ps = $&wdn_ps"
  echo "up_pulse_ps = $&wup_ps"
  echo "vctrl_lock_v = $&vb"
  wrdata pump_lock.txt v(vctrl)
end

* ---- vctrl record and restore
* One run holds C1 at each voltage in turn. Each record is a 6-bit successive
* approximation driven from here: the run stops just before each comparator
* clock falls, q is read and the next trial code is altered in.
if run eq 2
@RESTORE@
end
.endc
.end
