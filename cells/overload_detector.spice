* Overload detector
.subckt overload_detector out vbp pd pdb ovl vdda vss

* Each side is a pair in weak inversion with one gate on OUT and one on a
* rail. The low side's pair is matched, and its tail splits as
* exp(dV/(n UT)), so its threshold lies n UT ln(k) above VSS, where k is a
* current ratio. The high side's pair sets OUT against VDDA through a
* native device: its threshold lies the native's Vt offset, about 0.35 V,
* below VDDA, which tracks the regular nfet over process and temperature
* within about 25 mV.

* bias currents
xlow_tail low_source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 48 nA within 2 % at every corner, long for output resistance
xsink_feed nbias vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 48 nA into the sink diode, as xlow_tail
xsink_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the tail's geometry, so the tail carries 48 nA; weak inversion, so the long copies scale with W/L

* low side pair
xlow_a low_drain out low_source vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 um2: the pair's offset moves the threshold one to one, 5 mV sigma
xlow_b vss vss low_source vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the same geometry as xlow_a, gate on the rail

* low side gain
xlow_diode1 low_drain low_drain low_diode vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow, a weak diode for a large copy ratio
xlow_diode2 low_diode low_drain low_diode2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; three units in series, so that OVL rises 20 mV or more inside the amplifier's swing
xlow_diode3 low_diode2 low_drain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xlow_diode2
xlow_copy low_ok low_drain vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 50 times the diode in W/L, sets k; short, so that the diode node's 12 um2 of gate lets OVL rise within 2 us of a slow crossing
xlow_load low_ok vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 48 nA, flows only while OUT is below the threshold

* low side hysteresis
xlow_inv_p low_over low_ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long channel limits the current through a slow edge
xlow_inv_n low_over low_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xlow_inv_p
xlow_hyst1 low_hyst1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; with xlow_hyst2 about 20 nA, 40 % more load while OUT is in range
xlow_hyst2 low_hyst vbp low_hyst1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the kit bins end at L=20, so two in series
xlow_hyst_switch low_ok low_over low_hyst vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch, carries 20 nA

* high side pair
* The pair balances where OUT is a native Vt offset below VDDA, less n UT
* ln(k) of the tail that xhigh_a takes at the trip (k is about 1/4). The
* native nfet_05v0_nvt has models only from W = 1 um and up to L = 25 um.
xhigh_tail high_source nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the sink diode, 48 nA; 16 um2, since the tail against the load sets k
xhigh_a1 high_a1 out high_source vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; native, Vt near zero; two in series set the offset, and a denser a drifts less over temperature
xhigh_a2 high_drain out high_a1 vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xhigh_a1; with it about 30 fF on OUT
xhigh_b1 high_b1_1 vdda high_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; short regular nfet, which tracks the native over the corners; three stacks of six, W/L 0.21
xhigh_b2 high_b1_2 vdda high_b1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 18 units average the narrow device's Vt mismatch to about 2 mV
xhigh_b3 high_b1_3 vdda high_b1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b4 high_b1_4 vdda high_b1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b5 high_b1_5 vdda high_b1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b6 vdda vdda high_b1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b7 high_b2_1 vdda high_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b8 high_b2_2 vdda high_b2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b9 high_b2_3 vdda high_b2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b10 high_b2_4 vdda high_b2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b11 high_b2_5 vdda high_b2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b12 vdda vdda high_b2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b13 high_b3_1 vdda high_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b14 high_b3_2 vdda high_b3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b15 high_b3_3 vdda high_b3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b16 high_b3_4 vdda high_b3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b17 high_b3_5 vdda high_b3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1
xhigh_b18 vdda vdda high_b3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xhigh_b1

* high side gain
* A standing current keeps the low-Vt mirror biased, so that its copy does
* not leak nanoamperes at zero Vsg when the fast PMOS is hot. Its copy must
* stay well below the load, or the side latches in overload: with the load
* at 1.5 times the standing current, 5 of 40 mismatch samples at tt held OVL
* high after OUT had returned to VREF.
xhigh_diode high_drain high_drain vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.8 l=8 ad=1.97 as=1.97 pd=14.18 ps=14.18 ; low Vt and W/L 0.85 leave xhigh_a 0.11 V of drain headroom at sf, 0 C; 54 um2 for matching
xhigh_copy high_over high_drain vdda vdda sky130_fd_pr__pfet_01v8_lvt w=6.8 l=8 ad=1.97 as=1.97 pd=14.18 ps=14.18 ; the same as the diode
xhigh_stand high_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4.5 nA, a third of the load
xhigh_load high_over nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 13.5 nA; less the standing current it sets k; 15 um2 for matching

* high side hysteresis
xhigh_hyst high_hyst nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1.8 nA more load while OUT is in range, about 15 mV of hysteresis
xhigh_hyst_switch high_over high_ok high_hyst vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch

* combine, OVL = not ((low_ok and not high_over) or pd)
xinv_p high_ok high_over vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long channel limits the current through a slow edge
xinv_n high_ok high_over vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p
xaoi_pa aoi_mid low_ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p
xaoi_pb aoi_mid high_ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p
xaoi_pc ovl pd aoi_mid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p
xaoi_na ovl low_ok aoi_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p
xaoi_nb aoi_low high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p
xaoi_nc ovl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xinv_p

* power-down park
xpark_nbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long regular-Vt, leaks picoamperes when open
xpark_low_source low_source pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpark_nbias
xpark_low_ok low_ok pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpark_nbias
xpark_high_over high_over pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; to VDDA, so the wide low-Vt copy has no Vds to leak through

.ends overload_detector
