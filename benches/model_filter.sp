olovar model bench: loop filter admittances and varactor load
* ==============================================================================
* model_filter.sp                filter ports and the oscillator seen from vctrl
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Filter: one copy a driven port, the other ports held at ground
* ------------------------------------------------------------------------------
* Each copy's port currents give one column of the admittance matrix.
xfin  fin_in  fin_c1  fin_out  0 loop_filter
vin_in   fin_in   0 dc @VCTRL@ ac 1
vin_c1   fin_c1   0 dc @VCTRL@ ac 0
vin_out  fin_out  0 dc @VCTRL@ ac 0
xfc1  fc1_in  fc1_c1  fc1_out  0 loop_filter
vc1_in   fc1_in   0 dc @VCTRL@ ac 0
vc1_c1   fc1_c1   0 dc @VCTRL@ ac 1
vc1_out  fc1_out  0 dc @VCTRL@ ac 0
xfout fout_in fout_c1 fout_out 0 loop_filter
vout_in  fout_in  0 dc @VCTRL@ ac 0
vout_c1  fout_c1  0 dc @VCTRL@ ac 0
vout_out fout_out 0 dc @VCTRL@ ac 1

* ------------------------------------------------------------------------------
* Oscillator at the lock code, vctrl driven by a unit AC voltage
* ------------------------------------------------------------------------------
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcpin ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pump's bias diode
xcmlb ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; buffer's bias diode
vload vctrl 0 dc @VCTRL@ ac 1

.control
set num_threads=1
ac lin 3 100k 200k
* i(v) flows into the source's positive node, so a port's current into the
* filter is its negative
let y_in_in   = -i(vin_in)
let y_c1_in   = -i(vin_c1)
let y_out_in  = -i(vin_out)
let y_c1_c1   = -i(vc1_c1)
let y_in_c1   = -i(vc1_in)
let y_out_out = -i(vout_out)
let y_in_out  = -i(vout_in)
wrdata filter.txt real(y_in_in) imag(y_in_in) real(y_c1_in) imag(y_c1_in) real(y_out_in) imag(y_out_in) real(y_c1_c1) imag(y_c1_c1) real(y_in_c1) imag(y_in_c1) real(y_out_out) imag(y_out_out) real(y_in_out) imag(y_in_out)
ac dec 8 10k 300meg
let y_load = -i(vload)
wrdata load.txt real(y_load) imag(y_load)
.endc
.end
