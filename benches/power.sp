Channel active power
* Supply and bias power from a transient after READY.
.include sequenced.inc

* quiet electrodes
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* release at 100 us
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0)

.control
save out ready vdda vddd vdda#branch vddd#branch
tran 2u 3m
let half = v(vddd)[0] / 2
meas tran ready_time when v(ready) = $&half rise = 1
meas tran analog_current avg i(vdda) from = 1.5m to = 3m
meas tran digital_current avg i(vddd) from = 1.5m to = 3m
let power_uw = 1e6 * (-analog_current * v(vdda)[0] - digital_current * v(vddd)[0] + 1u * v(vdda)[0])
let analog_ua = -1e6 * analog_current
echo "analog_ua = $&analog_ua"
echo "power_uw = $&power_uw"
.endc
.end
