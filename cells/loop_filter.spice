* ==============================================================================
* loop_filter.spice           third-order passive loop filter
* ==============================================================================

.subckt loop_filter in c1 out vss

* shunt capacitor
xc2     in   vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1.0 pF, xc3 and the varactors add about 4 pF below 1 MHz

* zero resistor
* Two 7 um units of the bias reference resistor, so Icp * R1 follows vdd alone.
xr1a    in   r1m  vss sky130_fd_pr__res_high_po_0p35 l=7 ; 7.9 kOhm unit
xr1b    r1m  c1   vss sky130_fd_pr__res_high_po_0p35 l=7 ; 7.9 kOhm unit

* integrating capacitor
* Twenty 3.0 pF pairs, m3_2 stacked over m3_1 to halve the area.
xc1a00 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b00 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a01 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b01 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a02 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b02 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a03 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b03 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a04 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b04 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a05 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b05 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a06 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b06 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a07 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b07 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a08 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b08 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a09 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b09 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a10 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b10 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a11 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b11 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a12 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b12 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a13 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b13 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a14 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b14 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a15 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b15 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a16 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b16 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a17 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b17 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a18 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b18 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1a19 c1   vss  sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF
xc1b19 c1   vss  sky130_fd_pr__cap_mim_m3_2 w=38.6 l=38.6 ; 3.0 pF unit of 120 pF

* third pole
* The varactor wells hang on vctrl behind their own isolation resistors, which
* already add about 6 degrees of lag at crossover and hide the varactor
* capacitance at 100 MHz. R3 is therefore one unit, and xc3 sets a pole near
* 10 MHz that takes the reference ripple down about 20 dB at small phase cost.
xr3     in   out  vss sky130_fd_pr__res_high_po_0p35 l=7 ; 7.9 kOhm, one unit
xc3     out  vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2.0 pF

* wiring
cw_in   in   vss  10f ; est. wire
cw_c1   c1   vss  20f ; est. wire
cw_out  out  vss  10f ; est. wire

.ends loop_filter
