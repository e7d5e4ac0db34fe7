Bias bank start-up
* Every branch of the bias bank, the pseudo-resistor gate loops among them,
* and the tail and second-stage load that it sets, from the parked state
* through a release of PD. FS is held closed, as the sequencer holds it for
* the first 488 us. Each gate loop is probed on one finger of its follower
* and of its last diode.
.include channel.inc

* quiet electrodes
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* release at 10 us with a 5 ns edge
vpd pd_source 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
vfs fs_source 0 {vddd}
rfs fs_source fs 1k

* Trapezoidal integration rings on the held nodes and reads as a false 0.5 %
* current error, so this deck integrates with gear.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save pd @m.xfrontend.xcore.xbias.xmn0.msky130_fd_pr__nfet_01v8[id] @m.xfrontend.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xfrontend.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xfrontend.xcore.xbias.xgate_p.xmd1.msky130_fd_pr__pfet_01v8[id] @m.xfrontend.xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] @m.xfrontend.xcore.xbias.xgate_p.xmc1.msky130_fd_pr__pfet_01v8[id] @m.xfrontend.xcore.xbias.xgate_n.xmd1.msky130_fd_pr__pfet_01v8[id] @m.xfrontend.xcore.xbias.xgate_n.xmc1.msky130_fd_pr__pfet_01v8[id] @m.xfrontend.xcore.xota.xtail_m1.msky130_fd_pr__pfet_01v8[id] @m.xfrontend.xcore.xota.xload2_m1.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 400u 0 0.2u
let branch_reference = @m.xfrontend.xcore.xbias.xmn0.msky130_fd_pr__nfet_01v8[id]
let branch_vbp = @m.xfrontend.xcore.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let branch_vcp = @m.xfrontend.xcore.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let branch_follower = @m.xfrontend.xcore.xbias.xgate_p.xmd1.msky130_fd_pr__pfet_01v8[id]
let branch_sink_reference = @m.xfrontend.xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
* the loop currents into vpr and vpn settle only when their gate lines have
let branch_gate_loop = @m.xfrontend.xcore.xbias.xgate_p.xmc1.msky130_fd_pr__pfet_01v8[id]
let branch_follower_inverting = @m.xfrontend.xcore.xbias.xgate_n.xmd1.msky130_fd_pr__pfet_01v8[id]
let branch_gate_loop_inverting = @m.xfrontend.xcore.xbias.xgate_n.xmc1.msky130_fd_pr__pfet_01v8[id]
let branch_tail = @m.xfrontend.xcore.xota.xtail_m1.msky130_fd_pr__pfet_01v8[id]
let branch_load = @m.xfrontend.xcore.xota.xload2_m1.msky130_fd_pr__pfet_01v8[id]
wrdata startup.dat pd branch_reference branch_vbp branch_vcp branch_follower branch_sink_reference branch_gate_loop branch_follower_inverting branch_gate_loop_inverting branch_tail branch_load
.endc
.end
