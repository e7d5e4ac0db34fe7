Pseudo-resistor current law
* Both feedback blocks with their gate lines from the core's bias bank, as in
* the channel. The inverting block's input end sits at VREF and its far end,
* OUT, which the bias bank also senses, ramps across the supply; the
* non-inverting block's input end ramps about VREF. The ramp's own current
* is that of the bias bank's tap from OUT to VREF. A DC sweep of the core
* needs gmin stepping at every point and costs a minute, so a slow ramp
* stands in for it: its displacement currents are attoamperes.
.include header.spice
.include cells.spice
.include ../pins.inc

* core with its OTA as a follower at VREF and its bias bank sensing the ramp
xcore vref follower follower ramp vref vpr vpn vbp ibias 0 vdda vdda 0 core
vpd pd_source 0 0

* inverting block: input end held at VREF through a current probe
vinverting inverting vref dc 0
xfeedback_n inverting ramp vref vpn 0 vdda vdda 0 feedback
vramp ramp 0 pwl(0 0.6 1 0.6 7 0 25 {vdd})

* non-inverting block: input end ramped about VREF, which the other ramp
* moves through its tap and the reference's 5 kOhm
vnoninverting noninverting vref pwl(0 0 1 0 7 -0.3 25 0.3)
xfeedback_p noninverting vref vref vpr 0 vdda vdda 0 feedback

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(noninverting) v(vref) i(vinverting) i(vnoninverting) i(vramp)
tran 10m 25 7 10m
* current from each block's input end toward its far end, against the
* voltage between them
let n_volts = v(vref) - v(ramp)
let n_amps = -i(vinverting)
let p_volts = v(noninverting) - v(vref)
let p_amps = -i(vnoninverting)
* the ramp also feeds the bias bank's tap from OUT to VREF
let sense_amps = -i(vramp)
wrdata feedback.dat n_volts n_amps p_volts p_amps sense_amps
.endc
.end
