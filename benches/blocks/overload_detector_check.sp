* Overload detector thresholds, supply and power-down leakage
.param vdd={vdd}

* bench bias, one unit at 1 uA
vbias vbias 0 {vdd}
ibp vbp 0 1u
xbp vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* awake phases
vpd pd 0 0
vpdb pdb 0 {vdd}

* sweep, OUT from 0 to VDDA and back behind 1 kOhm
vdda_s vdda_s 0 {vdd}
vsweep sweep 0 pwl(0 0 0.2m 0 8.2m {vdd} 8.4m {vdd} 16.4m 0 16.6m 0)
rsweep sweep out_s 1k
xsweep out_s vbp pd pdb ovl_s vdda_s 0 overload_detector
vbuf_s vbuf_s 0 {vdd}
xbuf_s ovl_s 0 0 vbuf_s vbuf_s ovl_s_buffered sky130_fd_sc_hd__buf_2

* awake supply, OUT at VREF
vdda_a vdda_a 0 {vdd}
vout_a out_a 0 0.6
xawake out_a vbp pd pdb ovl_a vdda_a 0 overload_detector
vbuf_a vbuf_a 0 {vdd}
xbuf_a ovl_a 0 0 vbuf_a vbuf_a ovl_a_buffered sky130_fd_sc_hd__buf_2

* power-down, vbp parked at VDDA and OUT at VREF
vdda_p vdda_p 0 {vdd}
vout_p out_p 0 0.6
vpark vbp_p 0 {vdd}
vpd_p pd_p 0 {vdd}
vpdb_p pdb_p 0 0
xpowerdown out_p vbp_p pd_p pdb_p ovl_p vdda_p 0 overload_detector
vbuf_p vbuf_p 0 {vdd}
xbuf_p ovl_p 0 0 vbuf_p vbuf_p ovl_p_buffered sky130_fd_sc_hd__buf_2

.control
save v(vdda_s) v(out_s) v(xsweep.high_drain) v(xsweep.high_source) v(ovl_s) v(ovl_a) v(ovl_p) i(vdda_s) i(vdda_a) i(vdda_p) v(xsweep.low_ok) v(xsweep.high_over)
tran 2u 16.6m
let half = v(vdda_s)[0]/2

* thresholds on the rising and the falling sweep
meas tran low_rise find v(out_s) when v(ovl_s)=half fall=1 td=0.2m
meas tran high_rise find v(out_s) when v(ovl_s)=half rise=1 td=0.2m
meas tran high_fall find v(out_s) when v(ovl_s)=half fall=1 td=8.3m
meas tran low_fall find v(out_s) when v(ovl_s)=half rise=1 td=8.3m
let low_threshold_rise_v = low_rise
let low_threshold_fall_v = low_fall
let high_threshold_rise_v = high_rise
let high_threshold_fall_v = high_fall
let low_threshold_v = max(low_rise, low_fall)
let high_threshold_v = min(high_rise, high_fall)
let low_floor_v = min(low_rise, low_fall)
let high_margin_v = v(vdda_s)[0]-max(high_rise, high_fall)
let high_top_v = max(high_rise, high_fall)
print low_threshold_rise_v low_threshold_fall_v high_threshold_rise_v high_threshold_fall_v
print low_threshold_v low_floor_v high_threshold_v high_top_v high_margin_v

* width of OUT that holds each comparator node between 30 and 70 % of VDDA
let lo = 0.3*v(vdda_s)[0]
let hi = 0.7*v(vdda_s)[0]
meas tran low_band_start find v(out_s) when v(xsweep.low_ok)=lo rise=1 td=0.2m
meas tran low_band_end find v(out_s) when v(xsweep.low_ok)=hi rise=1 td=0.2m
meas tran high_band_start find v(out_s) when v(xsweep.high_over)=lo rise=1 td=0.2m
meas tran high_band_end find v(out_s) when v(xsweep.high_over)=hi rise=1 td=0.2m
let low_band_mv = (low_band_end-low_band_start)*1e3
let high_band_mv = (high_band_end-high_band_start)*1e3
print low_band_mv high_band_mv
meas tran high_a_vds find v(xsweep.high_drain) when v(ovl_s)=half rise=1 td=0.2m
meas tran high_a_vs find v(xsweep.high_source) when v(ovl_s)=half rise=1 td=0.2m
let high_headroom_v = high_a_vds-high_a_vs
print high_headroom_v

* OVL at both rails and in the middle of each sweep, and the peak supply
meas tran ovl_bottom_v find v(ovl_s) at=0.15m
meas tran ovl_middle_v find v(ovl_s) at=4.2m
meas tran ovl_top_v find v(ovl_s) at=8.3m
meas tran ovl_return_v find v(ovl_s) at=12.4m
meas tran sweep_min min i(vdda_s) from=0.2m to=16.4m
let sweep_peak_ua = -sweep_min*1e6
meas tran bottom_avg avg i(vdda_s) from=0.1m to=0.2m
meas tran top_avg avg i(vdda_s) from=8.25m to=8.35m
let overload_bottom_ua = -bottom_avg*1e6
let overload_top_ua = -top_avg*1e6
print ovl_bottom_v ovl_middle_v ovl_top_v ovl_return_v sweep_peak_ua overload_bottom_ua overload_top_ua

* awake supply and power-down leakage, averaged after the start
meas tran awake_avg avg i(vdda_a) from=1m to=16.6m
meas tran powerdown_avg avg i(vdda_p) from=1m to=16.6m
meas tran ovl_awake_v find v(ovl_a) at=16.6m
meas tran ovl_powerdown_v find v(ovl_p) at=16.6m
let supply_ua = -awake_avg*1e6
let powerdown_na = -powerdown_avg*1e9
print supply_ua powerdown_na ovl_awake_v ovl_powerdown_v
.endc
.end
