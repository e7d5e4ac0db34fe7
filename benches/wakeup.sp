Channel wake-up
* Whole channel with its sequencer, from an operating point solved with PD
* high, through a release, and again after a short PD pulse. Once READY is
* high after each release, the electrodes take a 1 mV differential step:
* up after the first release and back down after the second. The second
* fast-settle hold stores the +1 mV present during the pulse on the input
* capacitors, so OUT goes to VREF + 100 mV after the first release and to
* VREF - 100 mV after the second, and only an amplifying channel follows.
.include sequenced.inc

* +1 mV at release + 0.7 ms, back to 0 at the second release + 0.7 ms, 1 us edges
vinp inp_source 0 pwl(0 0.6 0.8m 0.6 0.801m 0.6005 5.02m 0.6005 5.021m 0.6)
vinn inn_source 0 pwl(0 0.6 0.8m 0.6 0.801m 0.5995 5.02m 0.5995 5.021m 0.6)

* release at 100 us, then a 20 us pulse at 4.3 ms
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0 4.3m 0 4.300005m {vddd} 4.32m {vddd} 4.320005m 0)

.control
set wr_singlescale
set wr_vecnames
save out pd ready ovl fs vddd vdda vref inp_source inn_source
tran 2u 8.4m
let half = v(vddd)[0] / 2
let input = v(inp_source) - v(inn_source)
wrdata wakeup.dat out pd ready fs vref input vdda
meas tran ready_first when v(ready) = $&half rise = 1
meas tran ready_second when v(ready) = $&half rise = 2
let ready_first_ms = 1000 * (ready_first - 100u)
let ready_second_ms = 1000 * (ready_second - 4.32m)
echo "ready_ms = $&ready_first_ms"
echo "ready_ms = $&ready_second_ms"

* OVL quiet while READY is high
meas tran ovl_first max v(ovl) from = $&ready_first to = 4.3m
meas tran ovl_second max v(ovl) from = $&ready_second to = 8.4m
let ovl_peak_v = max(ovl_first, ovl_second)
echo "ovl_peak_v = $&ovl_peak_v"
.endc
.end
