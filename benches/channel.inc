* Channel harness
* The channel fed through the source impedances of its pin table. A bench
* that includes this file drives inp_source, inn_source, pd_source and fs.
.include pins.inc
.include ../cells/frontend.spice

* channel and load
xfrontend inp inn out vref ibias pd fs ovl vdda 0 frontend
cload out 0 5p
