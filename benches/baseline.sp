Baseline return after a step inside the swing
* The channel is awake with fast-settle open when its electrodes step by
* +7 mV, which takes OUT to the top of its 0.3 to 1.3 V swing, and in a
* second run by -3 mV, which takes it to the bottom. Only the pseudo-resistors
* bring OUT back. The post step prints the time from each step until OUT stays
* within 100 mV of VREF.
.include channel.inc
.param step=7m

* differential step at 15 ms, 1 us edge
vinp inp_source 0 pwl(0 0.6 15m 0.6 15.001m {0.6 + step / 2})
vinn inn_source 0 pwl(0 0.6 15m 0.6 15.001m {0.6 - step / 2})

* awake, fast-settle released at 5 ms
vpd pd_source 0 0
vfs fs_source 0 pwl(0 {vddd} 5m {vddd} 5.000005m 0)
rfs fs_source fs 1k

.control
set wr_singlescale
set wr_vecnames
save out vref inp_source inn_source
tran 0.5m 2.015 0 1m
let input = v(inp_source) - v(inn_source)
wrdata baseline_positive.dat out vref input

* second run, the negative step
alterparam step=-3m
reset
tran 0.5m 2.015 0 1m
let input = v(inp_source) - v(inn_source)
wrdata baseline_negative.dat out vref input
.endc
.end
