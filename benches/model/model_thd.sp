Model distortion at 10 Hz
* The model in the pin table of the channel's benches, into 5 pF, with a
* 5 mVpp differential sine at 10 Hz from the first instant, for 12 s, of
* which the bench analyses the last 100 periods.
.include header.spice
.include ../pins.inc
.include model.inc

nchannel inp inn out vref vdda 0 channel
cload out 0 5p

vinp inp_source 0 dc 0.6 sin(0.6 1.25m 10)
vinn inn_source 0 dc 0.6 sin(0.6 -1.25m 10)
vpd pd_source 0 0

.options reltol=1e-6 abstol=1e-18 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
save out vref
tran 50u 12 0 50u
let difference = v(out) - v(vref)
wrdata model_thd.dat difference
.endc
.end
