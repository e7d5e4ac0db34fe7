* Core in a unity-gain loop
* The amplifier with its bias bank as a follower into 5 pF. The open-loop gain
* comes from the closed-loop error at a low frequency, A = vout / (vin - vout).

* supplies and power-down phases
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias current with its source impedance
iib 0 ibias 1u
rib ibias 0 100meg
cib ibias 0 2p

* reference and input, each at 0.6 V behind the reference's 5 kOhm
vreference vref_source 0 0.6
rreference vref_source vref 5k
vin inp_source 0 dc 0.6 ac 1
rin inp_source inp 5k

* follower: inn and sense on out
xcore inp out out out vref vpr vpn vbp ibias pd pdb vdda 0 core
cload out 0 5p

.control
op
let offset_uv = 1e6 * (v(out) - v(inp))
let idd_ua = -1e6 * i(vdda)
echo "offset_uv = $&offset_uv"
echo "idd_ua = $&idd_ua"
ac lin 1 1m 1m
let a_ol = mag(v(out)) / mag(v(inp) - v(out))
let gain_db = 20 * log10(a_ol)
echo "gain_db = $&gain_db"
.endc
.end
