olovar render test: oscillator point
* ==============================================================================
* render_case.sp                 template of the corner render tests
* ==============================================================================
.include @HEADER@
xosc vdd 0 vctrl @BAND@ @GROUP@ outp outn oscillator
vctrl vctrl 0 @VCTRL@
.ic v(vctrl)=@VCTRL@
.end
