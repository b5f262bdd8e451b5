* ==============================================================================
* divider.spice               five-cell 2/3 chain, moduli 16 to 63
* ==============================================================================

.subckt divider vdd vss fin p4 p3 p2 p1 p0 ext fout mod0

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
* The first two cells are TSPC cells, and each clocks the next from its fo,
* the inverse of its q, so a cell's modulus input has a whole period of its
* own output to settle. mod1, the second cell's modulus line, is one pulse of
* two or three input periods a cycle.
x0     vdd vss fin  p0 mod1       fo0 mod0i   div23_tspc
x1     vdd vss fo0  p1 mod2       fo1 mod1    div23_tspc
x2     vdd vss fo1  p2 mod3 vdd   fo2 mod2    div23
x3     vdd vss fo2  p3 mod4 vdd   fo3 mod3    div23
x4     vdd vss fo3  p4 vdd  ext_r fo4 mod4    div23

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* A TSPC cell's modulus line is a flop's third stage, which floats while its
* clock is low, so mod0 and fout leave the chain through kit buffers. mod1
* reaches the first cell unbuffered, because it has two input periods from
* the edge that clocks the second cell to the edge that samples it.
xbf    mod1  vss vss vdd vdd fout  sky130_fd_sc_hd__clkbuf_2 ; detector input
xbm1   mod0i vss vss vdd vdd mod0b sky130_fd_sc_hd__inv_2   ; light load on the first cell's m
xbm2   mod0b vss vss vdd vdd mod0  sky130_fd_sc_hd__inv_8   ; register, two clock buffers and wire, about 30 fF

cw_mod1   mod1  vss 2f ; est. wire
cw_mod0i  mod0i vss 1f ; est. wire

* ------------------------------------------------------------------------------
* Range extension
* ------------------------------------------------------------------------------
* The extension bit is retimed on the fourth cell's window start, several input
* periods before mod0. Every p is taken at a window start too, so the fifth
* cell joins or leaves the chain in the same cycle as its p takes effect.
xext   mod3 ext vss vss vdd vdd ext_r sky130_fd_sc_hd__dfxtp_1 ; smallest kit flop, slack of six input periods

cw_ext_r  ext_r vss 2f ; est. wire
cw_fout   fout  vss 5f ; est. wire, to the detector

.ends divider
