Model ac response and input noise
* The model in the pin table of the channel's benches, into 5 pF:
* differential ac from 1 nHz to 1 MHz, and the input-referred noise from
* 0.5 Hz to 1 kHz with the electrodes at the reference.
.include header.spice
.include ../pins.inc
.include model.inc

nchannel inp inn out vref vdda 0 channel
cload out 0 5p

vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180
vpd pd_source 0 0

* KLU breaks .noise, so this deck uses the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 1n 1meg
let gain_db = vdb(out)
wrdata model_ac.dat gain_db
alter @vinp[acmag] = 1
alter @vinn[acmag] = 0
noise v(out) vinp dec 20 0.5 1k
setplot noise2
let model_noise_uvrms = 1e6 * inoise_total
echo "model_noise_uvrms = $&model_noise_uvrms"
.endc
.end
