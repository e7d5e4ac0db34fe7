* OTA
.subckt ota inp inn out vref vbp vcp pd pdb vdda vss

* tail mirror units
xtail_m1 tail_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each, long for output resistance
xtail_m2 tail_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each, long for output resistance
xtail_m3 tail_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each, long for output resistance
xtail_m4 tail_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each, long for output resistance

* tail cascode units
xtail_c1 tail vcp tail_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit, short and wide for low Vdsat
xtail_c2 tail vcp tail_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit, short and wide for low Vdsat
xtail_c3 tail vcp tail_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit, short and wide for low Vdsat
xtail_c4 tail vcp tail_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit, short and wide for low Vdsat

* input pair
* Each half is 80/3: wide for weak inversion, 480 um2 a side for flicker, Cp near 1.1 pF.
* The bulk on VDDA lifts the tail by body effect (0.2 V at ff_hot, 0.09 V at ss_cold) to make room for the cascodes.
xin_p1 drain_p inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58
xin_p2 drain_p inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58
xin_n1 drain_n inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58
xin_n2 drain_n inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=3 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pair cascodes
* Each gate is on its own input, so the pair's drain follows the common mode with its source and
* the pair's output conductance carries no common-mode current. Short lvt with the bulk on its
* source sits 0.15 to 0.27 V below the pair's Vsg, which is then the pair's Vsd at every corner.
xcas_p stage1 inp drain_p drain_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 ad=14.5 as=14.5 pd=100.58 ps=100.58
xcas_n mirror inn drain_n drain_n sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Each cascode's well sits on its own source. The kit has no model of a well's
* junction to the substrate and Magic extracts none, so none is drawn here; a
* run with the p+ to n-well diode model in its place left every row unchanged.

* mirror load
* Two 20/20 in series make L=40: drain flicker falls as 1/L, W/L=0.5 keeps gm low.
* The lvt flavour drops the mirror to about 0.57 V at ff_hot, which leaves its cascode 0.22 V.
xload_d1 mirror mirror load_d vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_d2 load_d mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_o1 stage1 mirror load_o vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_o2 load_o mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage
* Weak inversion for gm2, L=2 for gain. W=9 sets Vgs at 3 uA near the lvt mirror diode's, so both
* cascodes see nearly the same drain voltage and their residual common-mode error cancels. The two
* flavours drift apart with temperature; W=11 left stage1 15 mV below the mirror at fs, 1.95 V, 70 C.
xgain out stage1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* second stage load units
xload2_m1 load2_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each
xload2_m2 load2_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each
xload2_m3 load2_mid vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared mirror unit, 1 uA each
xload2_c1 out vcp load2_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit
xload2_c2 out vcp load2_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit
xload2_c3 out vcp load2_mid vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; shared cascode unit

* miller compensation
* Four 30x30 units give about 7.3 pF, so the amplifying loop crosses near 6 kHz.
xcomp1 comp out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; one quarter of the Miller capacitance, bottom plate on OUT
xcomp2 comp out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; one quarter of the Miller capacitance, bottom plate on OUT
xcomp3 comp out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; one quarter of the Miller capacitance, bottom plate on OUT
xcomp4 comp out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; one quarter of the Miller capacitance, bottom plate on OUT
* Nulling resistor above 1/gm2 puts the zero in the left half plane near the second pole.
xnull stage1 comp vss sky130_fd_pr__res_high_po w=0.69 l=60

* park switches
* Long regular-Vt NMOS keep the off leakage small at ff_hot.
xpark_out out pd vref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L = 1 pulls the node within microseconds yet leaks only picoamperes
xpark_stage1 stage1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L = 1 pulls the node within microseconds yet leaks only picoamperes
xpark_mirror mirror pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L = 1 pulls the node within microseconds yet leaks only picoamperes
xpark_tail tail pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; W/L = 1 pulls the node within microseconds yet leaks only picoamperes

.ends
