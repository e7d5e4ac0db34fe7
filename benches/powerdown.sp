Channel power-down current
* Mean VDDA current over a transient with PD held high.
.include sequenced.inc

* quiet electrodes
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* held in power-down
vpd pd_source 0 {vddd}

.control
save out vdda#branch
tran 2u 1m
meas tran analog_current avg i(vdda) from = 0.5m to = 1m
let ipd_na = -1e9 * analog_current
echo "ipd_na = $&ipd_na"
.endc
.end
