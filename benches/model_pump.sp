olovar model bench: pump currents, leakage and detector overlap
* ==============================================================================
* model_pump.sp                  static pump currents and the reset overlap
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Static copy: switches held, output forced
* ------------------------------------------------------------------------------
* Controls come through 1 kOhm, the output resistance of a small kit driver.
* Preset stays open with vset at 0 V, the worst case for its gates' leakage.
.param mup = 0
.param mdn = 0
.param men = 1
vmup_s  mup_s  0 {mup*vdd}
vmdn_s  mdn_s  0 {mdn*vdd}
vmupb_s mupb_s 0 {vdd - mup*vdd}
vmdnb_s mdnb_s 0 {vdd - mdn*vdd}
vmen_s  men_s  0 {men*vdd}
rs_mup  mup_s  mup  1k
rs_mupb mupb_s mupb 1k
rs_mdn  mdn_s  mdn  1k
rs_mdnb mdnb_s mdnb 1k
rs_men  men_s  men  1k

xbiasm vdd 0 vdd mib_cp mib_tail mib_cml mvb3 mvb2 mvb1 mvb0 bias
xcpm   vdd 0 mup mupb mdn mdnb mib_cp men 0 0 mout mc1 cp
vmeas  mout 0 0.85
xmtail mib_tail mib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; oscillator tail mirror input
xmcml  mib_cml  mib_cml  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; buffer mirror input
cmc1   mc1 0 1p ; holds the copy's unused c1 port

* ------------------------------------------------------------------------------
* Detector into the pump and filter, divider 1 ns after the reference
* ------------------------------------------------------------------------------
vref_s ref_s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vdiv_s div_s 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
ven_s  en_s  0 pwl(0 0 1n 0 1.1n {vdd})
xbref  ref_s 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
xbdiv  div_s 0 0 vdrv vdrv div sky130_fd_sc_hd__buf_2
xben   en_s  0 0 vdrv vdrv en  sky130_fd_sc_hd__buf_2

xbias  vdd 0 vdd ib_cp ib_tail ib_cml vb3 vb2 vb1 vb0 bias
xpfd   vdd 0 ref div en up upb dn dnb pfd
xcp    vdd 0 up upb dn dnb ib_cp en 0 0 pump_out c1 cp
xlf    pump_out c1 vctrl 0 loop_filter
xtail  ib_tail ib_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; oscillator tail mirror input
xcmlb  ib_cml  ib_cml  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; buffer mirror input
cvar   vctrl 0 2.7p ; varactor load on vctrl, est. from the oscillator bench
cw_up  up  0 4f ; est. wire
cw_upb upb 0 4f ; est. wire
cw_dn  dn  0 4f ; est. wire
cw_dnb dnb 0 4f ; est. wire
cw_pump_out pump_out 0 10f ; est. wire

* With the pump disabled the filter floats at DC, and every point of the
* static sweeps then needed gmin stepping. The hold is opened before the
* transient.
rhold c1 hold 1meg
vhold hold 0 0.85

.ic v(pump_out)=0.85 v(c1)=0.85 v(vctrl)=0.85
.option method=trap klu

.control
set num_threads=1

* ---- static currents, i(vmeas) is the current the copy pushes into vmeas
alterparam mup = 1
reset
dc vmeas 0.4 1.301 0.1
let i_up = i(vmeas)
alterparam mup = 0
reset
dc vmeas 0.4 1.301 0.1
let i_idle = i(vmeas)
alterparam mdn = 1
reset
dc vmeas 0.4 1.301 0.1
let i_dn = i(vmeas)
let i_up = dc1.i_up
let i_idle = dc2.i_idle
wrdata static.txt i_up i_idle i_dn

* ---- disabled leakage at 0.85 V
alterparam mdn = 0
alterparam men = 0
reset
op
let leak = i(vmeas)
print leak > leak.txt

* ---- detector pulses in a locked pattern
alterparam men = 1
reset
alter rhold = 1e15
save v(up) v(dn)
tran 5p 45n 0 20p
wrdata pfd.txt v(up) v(dn)
.endc
.end
