* Bias bank
.subckt bias_bank ibias vbp vcp pd pdb vdda vss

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
* W=1 L=4: W/L 1/32 of the cascode unit, so its Vsg is the cascode's Vsg plus 0.25 to 0.3 V for the mirror unit
xmpd vcp vcp px2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 L=1: opens the diode in power-down, drops at most 25 mV at 1 uA
xmps px2 pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down park
* W=0.42 L=1: minimum width, long regular-Vt, leaks picoamperes when open
xmnpn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=0.42 L=1: as xmnpn
xmnpc vcp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* W=0.42 L=1: as xmnpn
xmppb vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cvbn vbn vss 5f
cnx0 nx0 vss 2f
cnx1 nx1 vss 2f
cpx1 px1 vss 2f
cpx2 px2 vss 2f
cvbp vbp vss 3f
cvcp vcp vss 3f
.ends bias_bank
