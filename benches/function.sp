Channel function
* Whole channel with its sequencer, 2 mVpp differential at 100 Hz after READY.
.include sequenced.inc

* 2 mVpp differential from 1 ms
vinp inp_source 0 sin(0.6 0.5m 100 1m)
vinn inn_source 0 sin(0.6 -0.5m 100 1m)

* release at 100 us
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0)

.control
set wr_singlescale
set wr_vecnames
save out ready ovl vddd vdda
tran 5u 31m
wrdata function.dat out ready vdda
let half = v(vddd)[0] / 2

* sequencer finished before the sine
meas tran ready_time when v(ready) = $&half rise = 1
let ready_ms = 1000 * (ready_time - 100u)
echo "ready_ms = $&ready_ms"

* gain over the last two cycles
meas tran out_high max v(out) from = 11m to = 31m
meas tran out_low min v(out) from = 11m to = 31m
let gain_db = 20 * log10((out_high - out_low) / 2m)
echo "gain_db = $&gain_db"

* shift of the mean during the sine
meas tran mean_before avg v(out) from = 0.7m to = 1m
meas tran mean_during avg v(out) from = 11m to = 31m
let mean_shift_mv = 1000 * (mean_during - mean_before)
echo "mean_shift_mv = $&mean_shift_mv"

* OVL quiet after READY
meas tran ovl_peak_v max v(ovl) from = $&ready_time to = 31m
echo "ovl_peak_v = $&ovl_peak_v"
.endc
.end
