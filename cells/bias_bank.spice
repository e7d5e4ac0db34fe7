* Bias bank
.subckt bias_bank ibias vbp vcp vref vpr sense vpn pd pdb vdda vss

* nmos reference
* 240 kOhm: IBIAS across it lifts the cascode gate (the IBIAS pin) so that mn0 keeps 0.1 to 0.15 V above Vdsat
xrref ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=240
* W=4 L=8: reference diode, long and large for matching with mn1 and mn2, about 0.1 V Vdsat at 1 uA
xmn0 nx0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=4 L=1: wide cascode, so its Vgs with body effect sits near mn0's and RREF sets mn0's Vds
xmn0c vbn ibias nx0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos mirror reference
* W=4 L=8: copy of mn0 with the same Vds, sinks IBIAS one to one
xmn1 nx1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=4 L=1: copy of mn0c
xmn1c vbp ibias nx1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=4 L=2: the shared mirror unit, diode-connected through its cascode, so one unit pair copies 1 uA
xmp1 px1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=4 L=0.5: the shared cascode unit
xmp1c vbp vcp px1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascode bias
* W=4 L=8: copy of mn0 with no cascode, because vcp falls to 0.25 V at 1.6 V, slow, cold
xmn2 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=1 L=2: W/L 1/16 of the cascode unit, so its Vsg is the cascode's Vsg plus the mirror unit's
* margin. L=4 left the tail cascode in triode at sf, 1.6 V, 0 C, where the pair's body lifts the tail.
xmpd vcp vcp px2 vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 L=1: opens the diode in power-down, drops at most 25 mV at 1 uA
xmps px2 pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pseudo-resistor gate lines
* W=0.42 L=20: 1/95 of the unit, about 37 nA into the sink reference
xmpr pr_ref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=64 L=1: wide diode, deep in weak inversion, so each loop sink unit copies about 1/700
xmnr pr_ref pr_ref vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* non-inverting side, referred to VREF
xgate_p vref vpr vbp pr_ref pd vdda vss gate_loop

* inverting side, referred to a tap on OUT
* The same loop with its follower's gate on a tap 0.45 of the way from VREF to
* OUT. A stack whose gate stays put while one end swings conducts more one
* way than the other and pumps the inverting input: 5 mVpp at 10 Hz moved
* OUT's mean by -190 mV. With the gate following 0.45 of OUT the mean moves
* by +3 to +172 mV over the corners, inside the swing. An offset of OUT below
* VREF lowers the gate and clears within 0.3 s. Above VREF the gate rises
* with OUT and the first element turns off, so a railed-high OUT stays railed
* until the overload restore re-zeroes the inputs.
* tap: 11 + 9 units of 182 kOhm, 3.6 MOhm, at most 70 nA of OUT's swing,
* which moves VREF behind 5 kOhm by 0.14 % of OUT
xrtop1 sense tap1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrtop11 tap10 tap vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom1 tap tap11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom2 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom3 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom4 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom5 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom6 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom7 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom8 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbottom9 tap18 vref vss sky130_fd_pr__res_high_po w=0.35 l=200
xgate_n tap vpn vbp pr_ref pd vdda vss gate_loop

* power-down park
* W=0.42 L=1: minimum width, long regular-Vt, leaks picoamperes when open
xmnpn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=0.42 L=1: as xmnpn
xmnpc vcp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=0.42 L=1: as xmnpn
xmppb vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* W=0.42 L=1: as xmnpn; the sink reference parks at its off rail
xmnps pr_ref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias_bank
