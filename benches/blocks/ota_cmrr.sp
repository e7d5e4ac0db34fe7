* OTA common-mode rejection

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

* open loop at 50 Hz, unity feedback at DC only
* The feedback capacitor returns to the common-mode source, so inn follows it at 50 Hz.
vdm inp cm dc 0 ac 1
vcm cm vref dc 0 ac 0
xa inp inn out vref vbp vcp pd pdb vdd 0 ota
rdc out inn 1e9
cdc inn cm 1
cl out 0 5.2p

.control
op
let stage1_v = v(xa.stage1)
let mirror_v = v(xa.mirror)
let tail_v = v(xa.tail)
let out_offset_mv = (v(out)-v(vref))*1e3
print stage1_v mirror_v tail_v out_offset_mv

* differential, then common mode
ac lin 1 50 50
let differential = mag(v(out))
alter vdm ac = 0
alter vcm ac = 1
ac lin 1 50 50
let common = mag(v(out))
let cmrr_db = 20 * log10(ac1.differential / common)
let dm_gain_db = 20 * log10(ac1.differential)
echo "dm_gain_db = $&dm_gain_db"
echo "cmrr_db = $&cmrr_db"
.endc
.end
