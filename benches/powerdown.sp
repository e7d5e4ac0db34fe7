Channel power-down current
* Mean VDDA and VDDD currents over a transient with PD held high, the
* sequencer's gates in transistors on VDDD. CLK runs for 33 cycles and then
* stops low at 1.002 ms, so the first half shows the clock's switching and
* the second the logic's leakage alone.
.include sequenced_gates.inc

* clock for the first half
.param clock_cycles = 33

* quiet electrodes
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* held in power-down
vpd pd_source 0 {vddd}

.control
save out vdda#branch vddd#branch
tran 2u 2m
* 16 whole clock cycles, then the stopped clock after it settles
meas tran analog_running avg i(vdda) from = 0.5m to = 0.98828m
meas tran digital_running avg i(vddd) from = 0.5m to = 0.98828m
meas tran analog_stopped avg i(vdda) from = 1.5m to = 2m
meas tran digital_stopped avg i(vddd) from = 1.5m to = 2m
let ipd_na = -1e9 * min(analog_running, analog_stopped)
let digital_running_na = -1e9 * digital_running
let digital_stopped_na = -1e9 * digital_stopped
let total_na = -1e9 * min(analog_running + digital_running, analog_stopped + digital_stopped)
echo "ipd_na = $&ipd_na"
echo "digital_running_na = $&digital_running_na"
echo "digital_stopped_na = $&digital_stopped_na"
echo "total_na = $&total_na"
.endc
.end
