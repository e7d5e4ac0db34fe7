* Bias bank operating point into the OTA's tail and load units

* supply and power-down phases
vdd vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias current with its source impedance
iib 0 ibias 1u
rib ibias 0 100meg
cib ibias 0 2p

* reference for the pseudo-resistor gate loops, with OUT at VREF
vref vref 0 0.6

xdut ibias vbp vcp vref vpr vref vpn pd pdb vdda 0 bias_bank

* tail: 4 unit pairs into the input pair's common source
xtm1 ta1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc1 tail vcp ta1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm2 ta2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc2 tail vcp ta2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm3 ta3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc3 tail vcp ta3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtm4 ta4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc4 tail vcp ta4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second-stage load: 3 unit pairs into the output
xlm1 la1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc1 load vcp la1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlm2 la2 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc2 load vcp la2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlm3 la3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc3 load vcp la3 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the tail at the input pair's source level at 1.6 V, slow, cold (the worst headroom)
vtail tail 0 dc 1.05 ac 1
vload load 0 dc 0.8

* estimated wire loads of the bias lines across the core
cwbp vbp 0 10f
cwcp vcp 0 10f

.control
op
let itail_ua = i(vtail)*1e6
let iload_ua = i(vload)*1e6
let iref_ua = @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[id]*1e6
let ivbp_ua = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]*1e6
let ivcp_ua = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id]*1e6
let ivdda_ua = -i(vdd)*1e6 - itail_ua - iload_ua
let v_vbp = v(vbp)
let v_vcp = v(vcp)
let v_vbn = v(xdut.vbn)
let v_ibias = v(ibias)
let marg_tail_casc = abs(@m.xtc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtc1.msky130_fd_pr__pfet_01v8[vdsat])
let marg_tail_mirr = abs(@m.xtm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtm1.msky130_fd_pr__pfet_01v8[vdsat])
let marg_load_casc = abs(@m.xlc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlc1.msky130_fd_pr__pfet_01v8[vdsat])
let marg_load_mirr = abs(@m.xlm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlm1.msky130_fd_pr__pfet_01v8[vdsat])
let marg_mp1c = abs(@m.xdut.xmp1c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp1c.msky130_fd_pr__pfet_01v8[vdsat])
let marg_mn0 = @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
let marg_mn0c = @m.xdut.xmn0c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn0c.msky130_fd_pr__nfet_01v8[vdsat]
let marg_mn1c = @m.xdut.xmn1c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1c.msky130_fd_pr__nfet_01v8[vdsat]
let marg_mn2 = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vds_tail_mirr = abs(@m.xtm1.msky130_fd_pr__pfet_01v8[vds])
let vdsat_tail_mirr = abs(@m.xtm1.msky130_fd_pr__pfet_01v8[vdsat])
let vds_mp1 = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds])
print itail_ua iload_ua iref_ua ivbp_ua ivcp_ua ivdda_ua
print v_vbp v_vcp v_vbn v_ibias
print marg_tail_casc marg_tail_mirr marg_load_casc marg_load_mirr marg_mp1c marg_mn0 marg_mn0c marg_mn1c marg_mn2
print vds_tail_mirr vdsat_tail_mirr vds_mp1
* pseudo-resistor gate: its Vsg from VREF and the loop's currents
let vsg_pr_mv = 1e3*(v(vref) - v(vpr))
let follower_na = 1e9*32*@m.xdut.xgate_p.xmd1.msky130_fd_pr__pfet_01v8[id]
let loop_pa = 1e12*@m.xdut.xgate_p.xms.msky130_fd_pr__nfet_01v8[id]
let marg_sink_mv = 1e3*(v(vpr) - 4*0.0259)
print vsg_pr_mv follower_na loop_pa marg_sink_mv
ac lin 1 1 1
let tail_rout_mohm = 1e-6/abs(i(vtail))
print tail_rout_mohm

* sweep the tail's drain for the highest level that keeps 99 % of its current
dc vtail 0.2 2.0 0.002
let itail = i(vtail)
let kept = itail gt 0.99*itail[0]
let tail_vmax = vecmax(kept * v(tail))
let tail_headroom_v = v(vdda)[0] - tail_vmax
print tail_vmax tail_headroom_v
.endc
.end
