olovar pump bench: comparator offset, decision time and supply current
* ==============================================================================
* pump_offset.sp                 comparator offset from slow input ramps
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

vdd  vdd  0 {vdd}
vddc vddc 0 {vdd} ; the comparator's own supply, for its current

* ------------------------------------------------------------------------------
* Inputs and clock
* ------------------------------------------------------------------------------
* inn steps through the input levels. inp follows it and ramps from
* @SPAN_MV@ mV below to as far above it in each segment, @STEP_MV@ mV a
* decision. The clock is high for @HIGH_NS@ ns, as long as the logic gives a
* decision.
vinn  inn  0   pwl(@INN_PWL@)
vramp inp  inn pwl(@RAMP_PWL@)
vclk_s clk_s 0 pulse(0 {vdd} @CLK_START@ 100p 100p @CLK_HIGH@ @CLK_PERIOD@)
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xcmp  vddc 0 clk inp inn q comparator
cw_q  q 0 5f ; est. wire, the logic's input

.option method=trap klu

.control
set num_threads=1
save v(q) i(vddc)
tran 0.1n @STOP@ 0 2n
* a supply's current is negative, so a failed measure keeps the positive start
let isup = 1
meas tran isup avg i(vddc) from=0 to=@STOP@
if isup ge 0
  echo "error: the comparator's supply current was not measured"
  quit 1
end
let isup_ua = -isup*1e6
echo "comparator_supply_ua = $&isup_ua"
@MEASURES@
.endc
.end
