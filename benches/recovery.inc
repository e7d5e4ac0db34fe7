* Recovery after a wake-up at an input peak
* The channel's 10 Hz, 5 mVpp input is present while fast-settle holds the
* input nodes at VREF, and FS falls at the time that the including deck sets
* as the parameter release. The input capacitors keep the input of that
* moment, so OUT starts up to 250 mV away from VREF and its baseline returns
* only through the pseudo-resistors.
.include channel.inc

* 10 Hz, 5 mVpp differential, positive peak at 25 ms
vinp inp_source 0 sin(0.6 1.25m 10)
vinn inn_source 0 sin(0.6 -1.25m 10)

* powered up, fast-settle released with a 5 ns edge
vpd pd_source 0 0
vfs fs_source 0 pwl(0 {vddd} {release} {vddd} {release + 5n} 0)
rfs fs_source fs 1k

.control
set wr_singlescale
set wr_vecnames
save out fs vref ovl
tran 0.5m 10 0 1m
wrdata recovery.dat out fs vref ovl
.endc
