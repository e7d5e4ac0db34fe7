Channel loop stability
* Return ratio by Tian's method at the OTA output of the whole channel, with
* its electrodes and load, fast-settle open and closed. The channel is wired
* here as in the front end, with the probe between the OTA's output and OUT,
* so that the bias bank's sense of OUT, whose current reaches VREF and the
* non-inverting input, lies in the loop that the probe breaks.
.include pins.inc

* channel with the probe at the OTA output
xcapacitors inp inn xp xn out vref capacitor_array
xfeedback_p xp vref vref vpr fs_high fs_low vdda 0 feedback
xfeedback_n xn out vref vpn fs_high fs_low vdda 0 feedback
xdriver pd fs pd_high pd_low fs_high fs_low vdda 0 switch_driver
xcore xp xn core_out out vref vpr vpn vbp ibias pd_high pd_low vdda 0 core
xdetector out vbp pd_high pd_low ovl vdda 0 overload_detector
vprobe out core_out dc 0 ac 0
iprobe 0 out dc 0 ac 0
cload out 0 5p

* start the operating point where fast-settle leaves the inputs, as in channel.inc
.nodeset v(xp)=0.6 v(xn)=0.6 v(out)=0.6
+ v(xfeedback_p.n1)=0.6 v(xfeedback_p.n2)=0.6 v(xfeedback_p.n3)=0.6
+ v(xfeedback_n.n1)=0.6 v(xfeedback_n.n2)=0.6 v(xfeedback_n.n3)=0.6

* electrodes at 0.6 V
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* awake, fast-settle from a source
vpd pd_source 0 0
vfs fs_source 0 0
rfs fs_source fs 1k

.control
set wr_singlescale
set wr_vecnames
op
set supply = $&v(vdda)

* amplifying, voltage then current injection
alter @vprobe[acmag] = 1
ac dec 20 1m 100meg
let voltage_ratio = -v(core_out) / v(out)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 100meg
let current_ratio = i(vprobe) / (1 - i(vprobe))
let ratio = ac1.voltage_ratio
let loop = (ratio * current_ratio - 1) / (ratio + current_ratio + 2)
let loop_db = vdb(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata amplify.dat loop_db loop_phase

* fast-settle closed
alter @vfs[dc] = $supply
alter @iprobe[acmag] = 0
alter @vprobe[acmag] = 1
ac dec 20 1m 100meg
let voltage_ratio = -v(core_out) / v(out)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 100meg
let current_ratio = i(vprobe) / (1 - i(vprobe))
let ratio = ac3.voltage_ratio
let loop = (ratio * current_ratio - 1) / (ratio + current_ratio + 2)
let loop_db = vdb(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata settle.dat loop_db loop_phase
.endc
.end
