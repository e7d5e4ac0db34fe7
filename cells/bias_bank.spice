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
xgate_p vref vref vpr vbp pr_ref pd vdda vss gate_loop

* inverting side, referred to two taps on OUT
* A stack whose gate stays put while one end swings conducts more one way
* than the other and pumps the inverting input: 5 mVpp at 10 Hz moved OUT's
* mean by -190 mV. Below VREF the elements' source is xn and the line must
* fall with OUT, here by half of its swing. Above VREF the current reaches xn
* through the first two elements, whose well sits on VREF, and their inner
* junctions into that well take it from xn as soon as those elements' gate
* rises by more than a few n UT; a line that followed 0.45 of OUT both ways
* held a +9 mV step at the top rail for seconds at ff_hot. So above VREF the
* line follows only 0.3 of OUT. The loop's follower takes the lower of the
* two taps. OUT's mean under 5 mVpp at 10 Hz moves by -25 to +38 mV over the
* corners, and an offset of either sign returns within 100 mV of VREF in
* 0.23 to 0.81 s. Steeper taps clear faster but distort a 10 Hz signal
* more.
* divider: 20 units of 182 kOhm, 3.6 MOhm, at most 70 nA of OUT's swing,
* which moves VREF behind 5 kOhm by 0.14 % of OUT; tap_fall 10 units and
* tap_rise 6 units above VREF
xrdivider1 sense divider1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider2 divider1 divider2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider3 divider2 divider3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider4 divider3 divider4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider5 divider4 divider5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider6 divider5 divider6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider7 divider6 divider7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider8 divider7 divider8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider9 divider8 divider9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider10 divider9 tap_fall vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider11 tap_fall divider11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider12 divider11 divider12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider13 divider12 divider13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider14 divider13 tap_rise vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider15 tap_rise divider15 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider16 divider15 divider16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider17 divider16 divider17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider18 divider17 divider18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider19 divider18 divider19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdivider20 divider19 vref vss sky130_fd_pr__res_high_po w=0.35 l=200
xgate_n tap_fall tap_rise vpn vbp pr_ref pd vdda vss gate_loop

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
