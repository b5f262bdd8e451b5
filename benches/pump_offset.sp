olovar pump bench: comparator offset at three input levels
* ==============================================================================
* pump_offset.sp                 comparator offset from slow input ramps
* ==============================================================================
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Inputs and clock
* ------------------------------------------------------------------------------
* inn steps through the input levels. inp follows it and ramps from
* @SPAN_MV@ mV below to as far above it in each segment, 0.5 mV a decision.
vinn  inn  0   pwl(@INN_PWL@)
vramp inp  inn pwl(@RAMP_PWL@)
vclk_s clk_s 0 pulse(0 {vdd} 5n 100p 100p 8n 20n)
xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------
xcmp  vdd 0 clk inp inn q comparator
cw_q  q 0 5f ; est. wire, the logic's input

.option method=trap klu

.control
set num_threads=1
tran 0.1n @STOP@ 0 2n
@MEASURES@
.endc
.end
