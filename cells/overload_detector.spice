* Overload detector
.subckt overload_detector out vbp pd pdb ovl vdda vss

* Each side is a pair in weak inversion with one gate on OUT and one on a
* rail. Its tail splits as exp(dV/(n UT)), so the threshold lies n UT ln(k)
* from the rail, where k is a current ratio: it is nearly free of Vt and
* process, and drifts only as absolute temperature.

* bias currents
xlow_tail low_source vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 48 nA within 2 % at every corner, long for output resistance
xsink_feed nbias vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 48 nA into the sink diode, as xlow_tail
xsink_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion at 48 nA, so its copies scale with W/L

* low side pair
xlow_a low_drain out low_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.21 um2 keeps OUT's load near 2 fF
xlow_b vss vss low_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; the same geometry as xlow_a, gate on the rail

* low side gain
xlow_diode low_drain low_drain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; narrow and long, a weak diode for a large copy ratio
xlow_copy low_ok low_drain vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=8 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; 17 times the diode in W/L, sets k; L=8 for gain
xlow_load low_ok vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 48 nA, flows only while OUT is below the threshold

* low side hysteresis
xlow_inv_p low_over low_ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long channel limits the current through a slow edge
xlow_inv_n low_over low_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xlow_inv_p
xlow_hyst1 low_hyst1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; with xlow_hyst2 about 20 nA, 40 % more load while OUT is in range
xlow_hyst2 low_hyst vbp low_hyst1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the kit bins end at L=20, so two in series
xlow_hyst_switch low_ok low_over low_hyst vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch, carries 20 nA

* high side pair
xhigh_tail high_source nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies the sink diode, 48 nA
xhigh_a high_drain out high_source vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; two units wide, 0.42 um2 keeps OUT's load near 4 fF
xhigh_b1 vdda vdda high_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one unit, gate on the rail; with xhigh_b2 a quarter of xhigh_a
xhigh_b2 high_b vdda high_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one unit in series with xhigh_b1

* high side gain
* A standing current keeps the low-Vt mirror biased, so that its copy does
* not leak nanoamperes at zero Vsg when the fast PMOS is hot. Its copy must
* stay well below the load, or the side latches in overload: with the load
* at 1.5 times the standing current, 5 of 40 mismatch samples at tt held OVL
* high after OUT had returned to VREF.
xhigh_diode high_drain high_drain vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; low Vt leaves xhigh_a at least 0.1 V of drain headroom; 6.7 um2 for matching
xhigh_copy high_over high_drain vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; the same as the diode
xhigh_stand1 high_stand1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; with xhigh_stand2 and 3, a third of the load
xhigh_stand2 high_stand2 nbias high_stand1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the kit bins end at L=20, so three in series
xhigh_stand3 high_drain nbias high_stand2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xhigh_stand2
xhigh_load high_over nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 1/50 of the sink diode; less the standing current it sets k

* high side hysteresis
xhigh_hyst1 high_hyst1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; with xhigh_hyst2 and 3, a third of the load more while OUT is in range
xhigh_hyst2 high_hyst2 nbias high_hyst1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the kit bins end at L=20, so three in series
xhigh_hyst3 high_hyst nbias high_hyst2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xhigh_hyst2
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
xpark_high_over high_over pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as xpark_nbias

.ends overload_detector
