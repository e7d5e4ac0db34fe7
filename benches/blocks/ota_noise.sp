* OTA input-referred noise

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.6
vpd pd 0 0
vpdb pdb 0 {vdd}

* bench bias, one unit pair at 1 uA
ibp vbp 0 1u
xbp_m bp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_c vbp vcp bp_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp vcp 0 1u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifying load, unity feedback at DC only
vin inp vref dc 0 ac 1
xa inp inn out vref vbp vcp pd pdb vdd 0 ota
rdc out inn 1e9
cdc inn vref 1
cl out 0 5.2p

.option sparse
.control
noise v(out) vin dec 20 0.5 1e3
setplot noise2
let noise_uvrms = inoise_total*1e6
print noise_uvrms
setplot noise1
* take the white floor from a spot well above the flicker corner
noise v(out) vin lin 2 40k 50k
setplot noise3
let floor = inoise_spectrum[1]
let thermal_uvrms = floor*sqrt(999.5)*1e6
let flicker_uvrms = sqrt(noise2.noise_uvrms^2 - thermal_uvrms^2)
let density_1hz_nv = noise1.inoise_spectrum[6]*1e9
print thermal_uvrms flicker_uvrms density_1hz_nv
.endc
.end
