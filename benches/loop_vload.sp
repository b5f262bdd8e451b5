olovar loop bench: varactor load on vctrl
* ==============================================================================
* loop_vload.sp                  oscillator's capacitance seen from vctrl
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcpin ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pump's bias diode
xcmlb ib_cml ib_cml vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; buffer's bias diode

* ---- vctrl held at its lock value through a high resistance, probed by a unit current
vset  vctrl_set 0 @VCTRL@
rset  vctrl_set vctrl 1g
iprobe 0 vctrl dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cload = -1/(2*pi*1e6*imag(v(vctrl)))
print cload
.endc
.end
