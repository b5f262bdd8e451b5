olovar loop bench: varactor load on vctrl and static pump
* ==============================================================================
* loop_vload.sp                  vctrl load and pump currents at the lock point
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/cells/top/oscillator.spice

vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* ---- bias and its three consumers
xbias vdd 0 vdd ib_cp ib_tail ib_cml vb_var3 vb_var2 vb_var1 vb_var0 bias
xosc  vdd 0 vctrl @BAND@ @GROUP@ vb_var3 vb_var2 vb_var1 vb_var0 ib_tail vdd outp outn oscillator
xcml  vdd 0 outp outn ib_cml vdd clk cml2cmos
xcp   vdd 0 up upb dn dnb ib_cp vdd 0 0 pump_out pump_out cp

* ---- pump inputs through kit buffers, both idle at the start
vup  upsrc 0 0
vdn  dnsrc 0 0
xbup  upsrc 0 0 vdrv vdrv up  sky130_fd_sc_hd__buf_2
xbupb upsrc 0 0 vdrv vdrv upb sky130_fd_sc_hd__inv_2
xbdn  dnsrc 0 0 vdrv vdrv dn  sky130_fd_sc_hd__buf_2
xbdnb dnsrc 0 0 vdrv vdrv dnb sky130_fd_sc_hd__inv_2

* ---- pump output held at the lock voltage, as the filter holds it
vout pump_out 0 @VCTRL@

* ---- vctrl held at its lock value through a high resistance, probed by a unit current
vset  vctrl_set 0 @VCTRL@
rset  vctrl_set vctrl 1g
iprobe 0 vctrl dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cload = -1/(2*pi*1e6*imag(v(vctrl)))
print cload

* pump output current into the filter: idle (bleed alone), up on, down on
op
let i_idle = i(vout)
print i_idle
alter vup dc = @VDD@
op
let i_up = i(vout)
print i_up
alter vup dc = 0
alter vdn dc = @VDD@
op
let i_down = i(vout)
print i_down
.endc
.end
