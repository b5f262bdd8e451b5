* ==============================================================================
* divider.spice               five-cell 2/3 chain, moduli 16 to 63
* ==============================================================================

.subckt divider vdd vss fin p4 p3 p2 p1 p0 ext fout mod0

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
* fout is the second cell's modulus line, one pulse of two or three input
* periods a cycle, which gives the detector a wide pulse.
x0     vdd vss fin  p0 fout       fo0 mod0    div23_tspc
x1     vdd vss fo0  p1 mod2 vdd   fo1 fout    div23
x2     vdd vss fo1b p2 mod3 vdd   fo2 mod2    div23
x3     vdd vss fo2  p3 mod4 vdd   fo3 mod3    div23
x4     vdd vss fo3  p4 vdd  ext_r fo4 mod4    div23

* The third cell is clocked when q of the second cell falls, the edge at
* which the second cell samples mod2. mod2 then has a whole period of fo1 to
* settle, where a true fo1 leaves one period of fo0, too short at ss_hot.
xfo1   fo1 vss vss vdd vdd fo1b sky130_fd_sc_hd__inv_2 ; third cell clock, about 10 fF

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
