OTA input noise and output swing
* Two copies of the core, each with its own supply and bias as in the pin
* table. The first is in open loop at ac, its inverting input held at VREF
* through a DC-only feedback path, for the OTA's input-referred noise. The
* second takes a differential input well past saturation either way, for
* the swing of OUT.
.include header.spice
.include cells.spice

* reference
vref vref 0 0.6

* noise copy, loaded as in the channel
vdda_noise vdda_noise 0 {vdd}
ibias_noise 0 ibias_noise 1u
rbias_noise ibias_noise 0 100meg
vin inp vref dc 0 ac 1
xnoise inp inn out out vref vpr_noise vpn_noise vbp_noise ibias_noise 0 vdda_noise vdda_noise 0 core
rdc out inn 1e9
cdc inn vref 1
cload out 0 5.2p

* swing copy
vdda_swing vdda_swing 0 {vdd}
ibias_swing 0 ibias_swing 1u
rbias_swing ibias_swing 0 100meg
vdifference swing_p vref dc 0.1
xswing swing_p vref swing_out swing_out vref vpr_swing vpn_swing vbp_swing ibias_swing 0 vdda_swing vdda_swing 0 core
cswing swing_out 0 5.2p

* KLU breaks .noise, so this deck uses the sparse solver.
.option sparse

.control
set wr_singlescale
set wr_vecnames
op
let swing_headroom_v = v(vdda_swing) - v(swing_out)
echo "swing_headroom_v = $&swing_headroom_v"
noise v(out) vin dec 10 0.1 100k
setplot noise1
let density = inoise_spectrum
wrdata ota_noise.dat density
alter vdifference dc=-0.1
op
let swing_low_v = v(swing_out)
echo "swing_low_v = $&swing_low_v"
.endc
.end
