Recovery after a wake-up at an input peak
* The channel's 10 Hz, 5 mVpp input is present while fast-settle holds the
* input nodes at VREF, and FS falls at the input's positive peak. The input
* capacitors then keep that 2.5 mV, so OUT starts 250 mV low and returns into
* its swing only through the pseudo-resistors. The post step also prints the
* shift of OUT's mean from VREF and the peak of OVL over the last second, with
* the input still on.
.include channel.inc

* 10 Hz, 5 mVpp differential, positive peak at 25 ms
vinp inp_source 0 sin(0.6 1.25m 10)
vinn inn_source 0 sin(0.6 -1.25m 10)

* powered up, fast-settle released at the peak with a 5 ns edge
vpd pd_source 0 0
vfs fs_source 0 pwl(0 {vddd} 25m {vddd} 25.005m 0)
rfs fs_source fs 1k

.control
set wr_singlescale
set wr_vecnames
save out fs vref ovl
tran 0.5m 10 0 1m
wrdata recovery.dat out fs vref ovl
.endc
.end
