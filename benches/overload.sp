Channel overload restore
* Whole channel with its sequencer, awake with READY high, takes a +50 mV
* differential step at its electrodes and, 5 ms later, a -50 mV step back.
* Each step rails OUT, OVL lowers READY, and the restore re-zeroes the input
* capacitors. The sequencer is built with RESTORE_CYCLES = 64, so a restore
* starts about 2 ms after a step; benches/overload_full.sp runs the shipped
* count outside CI.
.include channel.inc
.include sequencer_cosim.inc
.include sequencer_clock.inc

* sequencer with a short restore count
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_restore64.vvp"]

* +50 mV at 1 ms, back to 0 at 6 ms, 1 us edges
vinp inp_source 0 pwl(0 0.6 1m 0.6 1.001m 0.625 6m 0.625 6.001m 0.6)
vinn inn_source 0 pwl(0 0.6 1m 0.6 1.001m 0.575 6m 0.575 6.001m 0.6)

* release at 100 us
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0)

.control
set wr_singlescale
set wr_vecnames
save out ready ovl fs inp_source inn_source vdda
tran 5u 11m
let input = v(inp_source) - v(inn_source)
wrdata overload.dat out ready ovl fs input vdda
.endc
.end
