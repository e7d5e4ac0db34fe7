* Bias bank start-up from the parked state

* supply, with an ammeter on the bank's own supply pin
vdd vdda 0 {vdd}
vbank vdda vdda_bank 0

* power-down released at 10 us with a 20 ns edge
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.02u 0)
vpdb pdb 0 pwl(0 0 10u 0 10.02u {vdd})

* bias current switched on with the release, behind its source impedance
iib 0 ibias pwl(0 0 10u 0 10.1u 1u)
rib ibias 0 100meg
cib ibias 0 2p

* reference for the pseudo-resistor gate loops, with OUT at VREF
vref vref 0 0.6

xdut ibias vbp vcp vref vpr vref vpn pd pdb vdda_bank 0 bias_bank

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

* input pair's common source and the output, held
vtail tail 0 1.05
vload load 0 0.8

* estimated wire loads of the bias lines across the core
cwbp vbp 0 10f
cwcp vcp 0 10f

* gear integration, since trapezoidal ringing on the held nodes reads as 0.5 % current error
.option method=gear

.control
save i(vtail) i(vload) i(vbank) v(vbp) v(vcp) v(ibias) v(xdut.vbn) @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 400u 0 0.2u

* take the parked current from the steady part before release
meas tran parked_ibank avg i(vbank) from=2u to=9u
meas tran parked_vbp find v(vbp) at=9u
meas tran parked_vcp find v(vcp) at=9u
meas tran parked_vbn find v(xdut.vbn) at=9u
let ipd_bank_na = parked_ibank*1e9
print ipd_bank_na

* find the last moment each branch is outside 2 % of its final current
let release = 10.02e-6
let n = length(time) - 1
let x = i(vtail)
let outside = abs(x - x[n]) gt 0.02*abs(x[n])
let settle_tail_us = (vecmax(outside * time) - release)*1e6
let final_tail_ua = x[n]*1e6
let x = i(vload)
let outside = abs(x - x[n]) gt 0.02*abs(x[n])
let settle_load_us = (vecmax(outside * time) - release)*1e6
let final_load_ua = x[n]*1e6
let x = @m.xdut.xmn0.msky130_fd_pr__nfet_01v8[id]
let outside = abs(x - x[n]) gt 0.02*abs(x[n])
let settle_reference_us = (vecmax(outside * time) - release)*1e6
let final_reference_ua = x[n]*1e6
let x = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]
let outside = abs(x - x[n]) gt 0.02*abs(x[n])
let settle_vbp_branch_us = (vecmax(outside * time) - release)*1e6
let final_vbp_branch_ua = x[n]*1e6
let x = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id]
let outside = abs(x - x[n]) gt 0.02*abs(x[n])
let settle_vcp_branch_us = (vecmax(outside * time) - release)*1e6
let final_vcp_branch_ua = x[n]*1e6
let x = @m.xdut.xmpd.msky130_fd_pr__pfet_01v8[id]
let outside = abs(x - x[n]) gt 0.02*abs(x[n])
let settle_vcp_diode_us = (vecmax(outside * time) - release)*1e6
let final_vcp_diode_ua = x[n]*1e6
let settle_us = settle_tail_us
if settle_load_us gt settle_us
  let settle_us = settle_load_us
end
if settle_reference_us gt settle_us
  let settle_us = settle_reference_us
end
if settle_vbp_branch_us gt settle_us
  let settle_us = settle_vbp_branch_us
end
if settle_vcp_branch_us gt settle_us
  let settle_us = settle_vcp_branch_us
end
if settle_vcp_diode_us gt settle_us
  let settle_us = settle_vcp_diode_us
end
print final_tail_ua final_load_ua final_reference_ua final_vbp_branch_ua final_vcp_branch_ua final_vcp_diode_ua
print settle_tail_us settle_load_us settle_reference_us settle_vbp_branch_us settle_vcp_branch_us settle_vcp_diode_us settle_us
.endc
.end
