* Front end
.subckt frontend inp inn out vref ibias pd fs ovl vdda vss

* input and feedback capacitors
xcapacitors inp inn xp xn out vref capacitor_array

* pseudo-resistors and fast-settle switches
xfeedback_p xp vref vref vpr fs_high fs_low vdda vss feedback
xfeedback_n xn out vref vpn fs_high fs_low vdda vss feedback

* switch phases on VDDA
xdriver pd fs pd_high pd_low fs_high fs_low vdda vss switch_driver

* amplifier and bias
xcore xp xn out out vref vpr vpn vbp ibias pd_high pd_low vdda vss core

* output window
xdetector out vbp pd_high pd_low ovl vdda vss overload_detector
.ends
