Recovery after a wake-up at the input's positive peak
* FS falls at the input's positive peak, so the input capacitors keep 2.5 mV
* and OUT starts 250 mV low. The post step prints the return of OUT into its
* swing, the shift of OUT's mean from VREF and the peak of OVL over the last
* second, with the input still on.
.param release=25m
.include recovery.inc
.end
