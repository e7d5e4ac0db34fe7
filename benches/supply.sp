Channel supply current by block
* Operating point of the awake channel, wired as in the front end, with each
* block on its own source of the analog supply, so that the supply current
* splits by block. The feedback blocks draw nothing from VDDA, since their
* wells sit on VREF and on their own nodes.
.include pins.inc

* channel with a supply source for each block
xcapacitors inp inn xp xn out vref capacitor_array
xfeedback_p xp vref vref vpr fs_high fs_low vdda 0 feedback
xfeedback_n xn out vref vpn fs_high fs_low vdda 0 feedback
xdriver pd fs pd_high pd_low fs_high fs_low vdda_driver 0 switch_driver
xcore xp xn out out vref vpr vpn vbp ibias pd_high pd_low vdda_core 0 core
xdetector out vbp pd_high pd_low ovl vdda_detector 0 overload_detector
vcore vdda_core vdda 0
vdetector vdda_detector vdda 0
vdriver vdda_driver vdda 0
cload out 0 5p

* start the operating point where fast-settle leaves the inputs, as in channel.inc
.nodeset v(xp)=0.6 v(xn)=0.6 v(out)=0.6
+ v(xfeedback_p.n1)=0.6 v(xfeedback_p.n2)=0.6 v(xfeedback_p.n3)=0.6
+ v(xfeedback_n.n1)=0.6 v(xfeedback_n.n2)=0.6 v(xfeedback_n.n3)=0.6

* electrodes at 0.6 V
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* awake and amplifying
vpd pd_source 0 0
vfs fs_source 0 0
rfs fs_source fs 1k

.control
op
* currents into each block, positive
let core_ua = -1e6 * i(vcore)
let detector_ua = -1e6 * i(vdetector)
let driver_na = -1e9 * i(vdriver)
let analog_ua = -1e6 * i(vdda)
echo "core_ua = $&core_ua"
echo "detector_ua = $&detector_ua"
echo "driver_na = $&driver_na"
echo "analog_ua = $&analog_ua"
.endc
.end
