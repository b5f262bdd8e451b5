* ==============================================================================
* cp.spice                    current-steering charge pump
* ==============================================================================

.subckt cp vdd vss up upb dn dnb ib_cp en preset vset out c1

* ------------------------------------------------------------------------------
* Reference mirrors
* ------------------------------------------------------------------------------
xpbias   ib_cp  ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 20 uA reference diode, 10 um fingers as in xpup
xpup     su     ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=400 l=2 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; x5 to 100 uA, low overdrive leaves room at vctrl 1.3 V
xpmir    nbias  ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 20 uA copy for the nfet side
xnbias   nbr    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; nfet reference, 6 um fingers as in xndn
xncr     nbias  vcn    nbr    vss  sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; replica cascode, so xnbias sees xndn's drain voltage
xpmc     vcn    ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 20 uA for the cascode bias
xncb     vcn    vcn    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; narrow diode puts about 0.28 V across xndn

* ------------------------------------------------------------------------------
* Down source
* ------------------------------------------------------------------------------
xndn     sdc    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=240 l=2 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 ; x5 to 100 uA
xncas    sd     vcn    sdc    vss  sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; cascode, holds the match down to vctrl 0.4 V

* ------------------------------------------------------------------------------
* Bleed
* ------------------------------------------------------------------------------
xnbl     bl     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=24 l=2 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 10 uA, sets the lock point about 1 ns off the dead zone
xnbls    out    en     bl     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long switch for low leakage with en low

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
xpso     out    gupo   su     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 20 mV drop at 100 uA
xpsd     dump   gupd   su     vdd  sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as xpso
xnso     out    gdno   sd     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same size as the pfet keeps the kicks alike
xnsd     dump   gdnd   sd     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as xnso

* ------------------------------------------------------------------------------
* Switch drive and enable
* ------------------------------------------------------------------------------
* en low parks both sources on dump and leaves out switched off. Each gate
* turns its switch on fast and off slowly, so both switches of a source
* overlap briefly at every edge and its drain never floats.
xpen     enb    en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xnen     enb    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xpna1    gupo   up     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up turns the out switch off late
xpna2    gupo   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpna1
xnna1    gupo   up     na1    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-down turns the out switch on early
xnna2    na1    en     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xnna1
xpno1    no1    upb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak series pull-up turns the dump off late
xpno2    gupd   enb    no1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xpno1
xnno1    gupd   upb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong pull-down turns the dump on early
xnno2    gupd   enb    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xnno1
xpno3    no3    dnb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; strong series pull-up turns the out switch on early
xpno4    gdno   enb    no3    vdd  sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as xpno3
xnno3    gdno   dnb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-down turns the out switch off late
xnno4    gdno   enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xnno3
xpna3    gdnd   dn     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-up turns the dump on early
xpna4    gdnd   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xpna3
xnna3    gdnd   dn     na3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak series pull-down turns the dump off late
xnna4    na3    en     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xnna3

* ------------------------------------------------------------------------------
* Dump buffer, nfet input pair
* ------------------------------------------------------------------------------
* The two pairs share the output, so the buffer follows out over the whole
* vctrl range. Each pair fades out near its own rail.
xntn     tn     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=36 l=1 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; about 50 uA tail, works for vctrl above about 0.8 V
xnin1    an     out    tn     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 0.5 um length for offset
xnin2    dump   dump   tn     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; as xnin1
xpld1    an     an     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; mirror load
xpld2    dump   an     vdd    vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; mirror load

* ------------------------------------------------------------------------------
* Dump buffer, pfet input pair
* ------------------------------------------------------------------------------
xptp     tp     ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; about 60 uA tail, works for vctrl below about 0.9 V
xpin1    ap     out    tp     vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; 0.5 um length for offset
xpin2    dump   dump   tp     vdd  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; as xpin1
xnld1    ap     ap     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
xnld2    dump   ap     vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load
xcdump   dump   vss    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF holds dump during a 1.4 ns pulse

* ------------------------------------------------------------------------------
* Preset gates
* ------------------------------------------------------------------------------
xppb     presetb preset vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xnpb     presetb preset vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xnto     out    preset vset   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 kOhm with xpto, small off leakage
xpto     out    presetb vset   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfet half of the gate to out
xntc     c1     preset vset   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as xnto, C1 settles in about 0.3 us
xptc     c1     presetb vset   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfet half of the gate to c1

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
cw_out   out    vss    10f ; est. wire
cw_su    su     vss    3f  ; est. wire
cw_sd    sd     vss    3f  ; est. wire
cw_dump  dump   vss    5f  ; est. wire

.ends cp
