* OTA open-loop gain and phase margin

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.6
vpd pd 0 0
vpdb pdb 0 {vdd}

* bench bias, one unit pair at 1 uA
ibp vbp 0 1u
xbp_m bp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_c vbp vcp bp_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp vcp 0 1u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifying load, 5 pF and Cf behind Cin
vdda_a vdda_a 0 {vdd}
vin_a inp_a vref dc 0 ac 1
xa inp_a inn_a out_a vref vbp vcp pd pdb vdda_a 0 ota
vshift_a out_a fb_a dc 0
rdc_a fb_a inn_a 1e9
cdc_a inn_a vref 1
cl_a out_a 0 5.2p

* fast-settle load, 5 pF, Cp and Cin behind the electrode
vdda_b vdda_b 0 {vdd}
vin_b inp_b vref dc 0 ac 1
xb inp_b inn_b out_b vref vbp vcp pd pdb vdda_b 0 ota
rdc_b out_b inn_b 1e9
cdc_b inn_b vref 1
cl_b out_b 0 5p
cp_b out_b 0 1.1p
cin_b out_b el_b 20p
rel_b el_b vref 100k

.control
op
* report supply, branch currents, input capacitance and saturation margins
let idd_ua = -i(vdda_a)*1e6
let tail_ua = (@m.xa.xin_p1.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xa.xin_p2.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xa.xin_n1.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xa.xin_n2.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let stage2_ua = @m.xa.xgain.msky130_fd_pr__nfet_01v8[id]*1e6
let cp_pf = (@m.xa.xin_p1.msky130_fd_pr__pfet_01v8_lvt[cgg]+@m.xa.xin_p2.msky130_fd_pr__pfet_01v8_lvt[cgg])*1e12
let vout_offset_mv = (v(out_a)-v(vref))*1e3
let vsg_pair = v(xa.tail)-v(inp_a)
let headroom_mv = (v(vdda_a)-v(vref)-vsg_pair-@m.xa.xtail_m1.msky130_fd_pr__pfet_01v8[vdsat]-@m.xa.xtail_c1.msky130_fd_pr__pfet_01v8[vdsat]-0.1)*1e3
let tail_mirror_margin_mv = (v(vdda_a)-v(xa.tail_mid)-@m.xa.xtail_m1.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let tail_cascode_margin_mv = (v(xa.tail_mid)-v(xa.tail)-@m.xa.xtail_c1.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let pair_margin_mv = (v(xa.tail)-v(xa.drain_n)-@m.xa.xin_n1.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let cascode_margin_mv = (v(xa.drain_n)-v(xa.mirror)-@m.xa.xcas_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
let load_margin_mv = (v(xa.stage1)-@m.xa.xload_o1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
let gain_margin_mv = (v(out_a)-@m.xa.xgain.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print idd_ua tail_ua stage2_ua cp_pf vout_offset_mv
print headroom_mv tail_mirror_margin_mv tail_cascode_margin_mv pair_margin_mv cascode_margin_mv load_margin_mv gain_margin_mv
ac dec 20 1m 100meg
let mag_a = db(v(out_a))
let mag_b = db(v(out_b))
let ph_a = 180/pi*cph(v(out_a))
let ph_b = 180/pi*cph(v(out_b))
meas ac dc_gain_db find mag_a at=10m
meas ac gbw_hz when mag_a=0 fall=1
meas ac f_beta_hz when mag_a=41.58 fall=1
meas ac ph_beta find ph_a when mag_a=41.58 fall=1
meas ac f_unity_b_hz when mag_b=0 fall=1
meas ac ph_unity_b find ph_b when mag_b=0 fall=1
let pm_amplify_deg = 180 + ph_beta
let pm_settle_deg = 180 + ph_unity_b
let closed_loop_edge_hz = f_beta_hz
print pm_amplify_deg pm_settle_deg closed_loop_edge_hz

* check the gain at both ends of the output swing
alter vshift_a dc=-0.3
ac dec 10 1m 1
meas ac gain_out_low_db find vdb(out_a) at=10m
alter vshift_a dc=0.7
ac dec 10 1m 1
meas ac gain_out_high_db find vdb(out_a) at=10m
.endc
.end
