Recovery after a wake-up at the input's negative peak
* FS falls at the input's negative peak, so OUT starts 250 mV high and its
* next positive peaks are the largest that a legal input gives. The post step
* prints OUT's peak and the peak of OVL from the release to the end, which a
* high threshold inside the legal excursion would raise.
.param release=75m
.include recovery.inc
.end
