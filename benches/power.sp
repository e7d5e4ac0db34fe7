Channel active power
* Supply and bias power from a transient after READY, with the sequencer's
* gates in transistors on VDDD.
.include sequenced_gates.inc

* clock through the whole 3 ms record
.param clock_cycles = 100

* quiet electrodes
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* release at 100 us
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0)

.control
set wr_singlescale
set wr_vecnames
save out ready vdda vddd vdda#branch vddd#branch
tran 2u 3m
wrdata power.dat out ready vdda
let half = v(vddd)[0] / 2
meas tran ready_time when v(ready) = $&half rise = 1
meas tran analog_current avg i(vdda) from = 1.5m to = 3m
* 49 whole clock cycles, from the low half of one
meas tran digital_current avg i(vddd) from = 1.5m to = 2.99536m
let ready_ms = 1e3 * (ready_time - 100u)
let power_uw = 1e6 * (-analog_current * v(vdda)[0] - digital_current * v(vddd)[0] + 1u * v(vdda)[0])
let analog_ua = -1e6 * analog_current
let digital_ua = -1e6 * digital_current
echo "ready_ms = $&ready_ms"
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "power_uw = $&power_uw"
.endc
.end
