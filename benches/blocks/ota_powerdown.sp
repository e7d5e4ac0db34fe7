* OTA power-down leakage

* supplies and reference, bias lines parked as the bias bank parks them
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vref vref 0 0.6
vpd pd 0 {vdd}
vpdb pdb 0 0
vbp vbp 0 {vdd}
vcp vcp 0 0

* inputs held at the reference, OUT with its load
xa vref vref out vref vbp vcp pd pdb vdda 0 ota
cl out 0 5p

.control
tran 1u 1m
meas tran idda_avg avg i(vdda) from=0.5m to=1m
let ipd_na = -idda_avg*1e9
meas tran vout_avg avg v(out) from=0.5m to=1m
let vout_park_mv = (vout_avg-0.6)*1e3
let vstage1_park_mv = v(xa.stage1)[length(v(xa.stage1))-1]*1e3
print ipd_na vout_park_mv vstage1_park_mv
.endc
.end
