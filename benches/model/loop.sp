OTA loop in the channel's network
* The whole channel, electrodes and load as in the ac bench, with its loop
* broken at OUT for ac only: the feedback side of Cf and of the inverting
* pseudo-resistor follows OUT at DC through a large inductor and is driven at
* ac. The OTA's gain is OUT over the difference of its inputs, and the
* network's feedback factor is the inverting input over the driven side.
* OUT lacks only the load of Cf, a twenty-fifth of its 5 pF. A spare
* capacitor array gives Cin and Cf.
.include header.spice
.include cells.spice
.include ../pins.inc

* channel with its loop broken
xcapacitors inp inn xp xn feedback vref capacitor_array
xfeedback_p xp vref vref vpr fs_high fs_low vdda 0 feedback
xfeedback_n xn feedback vref vpn fs_high fs_low vdda 0 feedback
xdriver pd fs pd_high pd_low fs_high fs_low vdda 0 switch_driver
xcore xp xn out out vref vpr vpn vbp ibias pd_high pd_low vdda 0 core
xdetector out vbp pd_high pd_low ovl vdda 0 overload_detector
cload out 0 5p
lbreak out feedback 1e9
cdrive drive feedback 1e3
vdrive drive 0 dc 0 ac 1

* start where fast-settle leaves the inputs
.nodeset v(xp)=0.6 v(xn)=0.6 v(out)=0.6 v(feedback)=0.6
+ v(xfeedback_p.n1)=0.6 v(xfeedback_p.n2)=0.6 v(xfeedback_p.n3)=0.6
+ v(xfeedback_n.n1)=0.6 v(xfeedback_n.n2)=0.6 v(xfeedback_n.n3)=0.6

* electrodes at the reference, awake, fast-settle open
vinp inp_source 0 0.6
vinn inn_source 0 0.6
vpd pd_source 0 0
vfs fs_source 0 0
rfs fs_source fs 1k

* spare capacitor array, each side driven alone
vcin cin 0 dc 0 ac 1
vcf cf 0 dc 0 ac 1
xspare cin 0 spare_p spare_n cf 0 capacitor_array
vspare_p spare_p 0 0
vspare_n spare_n 0 0

.control
set wr_singlescale
set wr_vecnames
op
let supply_ua = -1e6 * i(vdda)
let out_offset_mv = 1e3 * (v(out) - v(vref))
echo "supply_ua = $&supply_ua"
echo "loop_out_offset_mv = $&out_offset_mv"
ac dec 20 1m 100meg
let ota_re = real(v(out) / (v(xp) - v(xn)))
let ota_im = imag(v(out) / (v(xp) - v(xn)))
let beta_re = real(v(xn) / v(feedback))
let beta_im = imag(v(xn) / v(feedback))
wrdata loop.dat ota_re ota_im beta_re beta_im
ac lin 1 1k 1k
let cin_f = imag(-i(vcin)) / (2 * pi * 1k)
let cf_f = imag(-i(vcf)) / (2 * pi * 1k)
echo "cin_f = $&cin_f"
echo "cf_f = $&cf_f"
.endc
.end
