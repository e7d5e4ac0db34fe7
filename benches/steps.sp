Channel input steps
* Whole channel with its sequencer, awake with READY high, takes differential
* steps of +6, -3, +8, -4.5 and +20 mV at its electrodes, each held 4 ms and then
* stepped back to zero for 4 ms. A step either leaves OUT inside its swing
* with READY high, or rails OUT and is restored, with READY low while OUT is
* outside the swing. The sequencer is built with RESTORE_CYCLES = 64, so a
* restore ends about 2.6 ms after its step.
.include channel.inc
.include sequencer_cosim.inc
.include sequencer_clock.inc

* sequencer with a short restore count
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_restore64.vvp"]

* a step every 4 ms from 1 ms, 1 us edges
vinp inp_source 0 pwl(0 0.6 1m 0.6
+ 1.001m 0.603 5m 0.603
+ 5.001m 0.6 9m 0.6
+ 9.001m 0.5985 13m 0.5985
+ 13.001m 0.6 17m 0.6
+ 17.001m 0.604 21m 0.604
+ 21.001m 0.6 25m 0.6
+ 25.001m 0.59775 29m 0.59775
+ 29.001m 0.6 33m 0.6
+ 33.001m 0.61 37m 0.61
+ 37.001m 0.6)
vinn inn_source 0 pwl(0 0.6 1m 0.6
+ 1.001m 0.597 5m 0.597
+ 5.001m 0.6 9m 0.6
+ 9.001m 0.6015 13m 0.6015
+ 13.001m 0.6 17m 0.6
+ 17.001m 0.596 21m 0.596
+ 21.001m 0.6 25m 0.6
+ 25.001m 0.60225 29m 0.60225
+ 29.001m 0.6 33m 0.6
+ 33.001m 0.59 37m 0.59
+ 37.001m 0.6)

* release at 100 us
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0)

.control
set wr_singlescale
set wr_vecnames
save out ready ovl fs inp_source inn_source vdda
tran 5u 41m
let input = v(inp_source) - v(inn_source)
wrdata steps.dat out ready ovl fs input vdda
.endc
.end
