* Switch driver levels, delay and leakage
.param vdd={vdd}
.param vddd={vdd-0.05}

* supplies and inputs at VDDD swing
vdda vdda 0 {vdd}
vpd pd_in0 0 pulse(0 {vddd} 1u 5n 5n 2u 4u)
vfs fs_in0 0 pulse({vddd} 0 1u 5n 5n 2u 4u)
rpd pd_in0 pd_in 1k
rfs fs_in0 fs_in 1k

* driver with switch-gate loads
xdrv pd_in fs_in pd pdb fs fsb vdda 0 switch_driver
cpd pd 0 20f
cpdb pdb 0 20f
cfs fs 0 20f
cfsb fsb 0 20f

.control
tran 1n 4u
meas tran pd_high find v(pd) at=2.5u
meas tran pdb_low find v(pdb) at=2.5u
meas tran fs_low find v(fs) at=2.5u
meas tran fsb_high find v(fsb) at=2.5u
meas tran pd_delay trig v(pd_in) val=0.875 rise=1 targ v(pd) val=0.9 rise=1
meas tran fs_delay trig v(fs_in) val=0.875 fall=1 targ v(fs) val=0.9 fall=1
meas tran idle_high avg i(vdda) from=2.2u to=2.9u
meas tran idle_low avg i(vdda) from=3.6u to=3.95u
let pd_delay_ns = pd_delay*1e9
let fs_delay_ns = fs_delay*1e9
let idle_high_na = -idle_high*1e9
let idle_low_na = -idle_low*1e9
print pd_high pdb_low fs_low fsb_high pd_delay_ns fs_delay_ns idle_high_na idle_low_na
.endc
.end
