oscillator bench
* ==============================================================================
* vco.sp                         band, group and vctrl sweep of the oscillator
* ==============================================================================

* reltol 2e-3 moves a point's frequency by under 0.1 MHz and saves a fifth of the time
.option method=trap klu reltol=2e-3
.include $ROOT/cells/top/oscillator.spice
.param vc=0.85 b3=1 b2=0 b1=0 b0=0 g2=0 g1=0 g0=0 on=1 acd=1 acv=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vss  vss 0 0
ven  en  0 {vdd}
vosc en_osc 0 {on*vdd}
xbias vdd vss en ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xdcp  ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; pump mirror input

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* vctrl through the filter's output resistance
vctl  vct   0 {vc}
rctl  vct   vctrl 1k
vb3   band3 0 {b3*vdd}
vb2   band2 0 {b2*vdd}
vb1   band1 0 {b1*vdd}
vb0   band0 0 {b0*vdd}
vg2   grp2  0 {g2*vdd}
vg1   grp1  0 {g1*vdd}
vg0   grp0  0 {g0*vdd}

* ------------------------------------------------------------------------------
* Oscillator and its load
* ------------------------------------------------------------------------------
vcore vdd vdd_osc 0
xosc vdd_osc vss vctrl band3 band2 band1 band0 grp2 grp1 grp0
+ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail en_osc outp outn oscillator
* next stage: the CML buffer, its clock loaded by the divider's first cell and the gate
xcml vdd vss outp outn ib_cml vdd clk cml2cmos
cclk clk vss 50f ; TSPC cell and 33 fF of gate input, est.

* Start-up kick: 12 mA for 0.25 ns across the tank, about half the final swing.
* The circuit is symmetric and noiseless, so it would sit at its balance point
* without one.
ikick outn outp pulse(0 12m 0.1n 20p 20p 0.25n 1)

* Small-signal probes, open at dc: across the tank and into vctrl
iac outn outp dc 0 ac {acd}
ivc vss  vctrl dc 0 ac {acv}

.control
set num_threads=1
shell python3 -c "import time; open('wall.txt', 'w').write(repr(time.time()))"

* ------------------------------------------------------------------------------
* Start-up loop gain at band 8, group 0, vctrl 0.85 V
* ------------------------------------------------------------------------------
* Tank conductance with the core off, against the same with it on.
alterparam on = 0
reset
ac lin 401 2.4g 3.6g
let zoff = v(outp) - v(outn)
let gpass = real(1/zoff)
wrdata ac_off.txt mag(zoff) gpass
alterparam on = 1
reset
ac lin 401 2.4g 3.6g
let zon = v(outp) - v(outn)
let gact = real(1/zon)
wrdata ac_on.txt gact

* ------------------------------------------------------------------------------
* Load on vctrl at 1 MHz, groups 0 and 3
* ------------------------------------------------------------------------------
alterparam acd = 0
alterparam acv = 1
reset
ac lin 1 1meg 1meg
let yv = 1/v(vctrl)
wrdata vctrl_g0.txt real(yv) imag(yv)
alterparam g2 = 1
alterparam g1 = 1
alterparam g0 = 1
reset
ac lin 1 1meg 1meg
let yv = 1/v(vctrl)
wrdata vctrl_g3.txt real(yv) imag(yv)
alterparam acd = 1
alterparam acv = 0
destroy all

* ------------------------------------------------------------------------------
* Range: every band at both ends of vctrl, group 0
* ------------------------------------------------------------------------------
* Each point runs 6 ns (about 18 cycles) at 6.5 ps, 50 steps a cycle at the
* 3.05 GHz lock point, and keeps the last 3 ns for the post script; the first
* 3 ns cover the kick and the amplitude settling.
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach vc 0.4 1.3
    let bit3 = floor($band/8)
    let bit2 = floor($band/4) - 2*floor($band/8)
    let bit1 = floor($band/2) - 2*floor($band/4)
    let bit0 = $band - 2*floor($band/2)
    alterparam b3 = $&bit3
    alterparam b2 = $&bit2
    alterparam b1 = $&bit1
    alterparam b0 = $&bit0
    alterparam g2 = 0
    alterparam g1 = 0
    alterparam g0 = 0
    alterparam vc = $vc
    reset
    tran 6.5p 6n 3n
    wrdata pt_b{$band}_g0_v{$vc}.txt v(outp) v(outn) i(vcore)
    destroy all
  end
end

* ------------------------------------------------------------------------------
* Gain of every group in bands 3, 6 and 9
* ------------------------------------------------------------------------------
* Group 0 at 1.3 V was run in the range sweep.
foreach band 3 6 9
  foreach grp 0 1 2 3
    foreach vc 0.5 0.9 1.3
      let skip = ($grp eq 0) and ($vc gt 1.0)
      if skip eq 0
        let bit3 = floor($band/8)
        let bit2 = floor($band/4) - 2*floor($band/8)
        let bit1 = floor($band/2) - 2*floor($band/4)
        let bit0 = $band - 2*floor($band/2)
        let th2 = $grp gt 2
        let th1 = $grp gt 1
        let th0 = $grp gt 0
        alterparam b3 = $&bit3
        alterparam b2 = $&bit2
        alterparam b1 = $&bit1
        alterparam b0 = $&bit0
        alterparam g2 = $&th2
        alterparam g1 = $&th1
        alterparam g0 = $&th0
        alterparam vc = $vc
        reset
        tran 6.5p 6n 3n
        wrdata pt_b{$band}_g{$grp}_v{$vc}.txt v(outp) v(outn) i(vcore)
        destroy all
      end
    end
  end
end

shell python3 -c "import time; s = chr(32); print('wall_s' + s + '=' + s + '%.1f' % (time.time() - float(open('wall.txt').read())))"
.endc
.end
