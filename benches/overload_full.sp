Channel overload restore at the shipped count
* As benches/overload.sp, with the sequencer as shipped (RESTORE_CYCLES =
* 4096), so each restore starts about 125 ms after its step. The record is
* about 14 minutes of CPU a corner, so this deck runs outside CI.
.include channel.inc
.include sequencer_cosim.inc
.include sequencer_clock.inc

* sequencer as shipped
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* +50 mV at 1 ms, back to 0 at 140 ms, 1 us edges
vinp inp_source 0 pwl(0 0.6 1m 0.6 1.001m 0.625 140m 0.625 140.001m 0.6)
vinn inn_source 0 pwl(0 0.6 1m 0.6 1.001m 0.575 140m 0.575 140.001m 0.6)

* release at 100 us
vpd pd_source 0 pwl(0 {vddd} 100u {vddd} 100.005u 0)

.control
set wr_singlescale
set wr_vecnames
save out ready ovl fs inp_source inn_source vdda
tran 10u 280m
let input = v(inp_source) - v(inn_source)
wrdata overload.dat out ready ovl fs input vdda
.endc
.end
