* Channel harness
* The channel fed through the source impedances of its pin table. A bench
* that includes this file drives inp_source, inn_source, pd_source and fs.
.include pins.inc
.include ../cells/frontend.spice

* channel and load
xfrontend inp inn out vref ibias pd fs ovl vdda 0 frontend
cload out 0 5p

* start the operating point where fast-settle leaves the inputs
* With FS open the channel has a second DC solution, OUT at the top rail with
* the inverting stack off, which only an overload reaches. Every solve starts
* with the inputs, OUT and the stacks' inner nodes at VREF, where fast-settle
* leaves them. At ff_hot some mismatch samples still converge to the railed
* solution, which the ac, noise and cmrr benches refuse.
.nodeset v(xfrontend.xp)=0.6 v(xfrontend.xn)=0.6 v(out)=0.6
+ v(xfrontend.xfeedback_p.n1)=0.6 v(xfrontend.xfeedback_p.n2)=0.6 v(xfrontend.xfeedback_p.n3)=0.6
+ v(xfrontend.xfeedback_n.n1)=0.6 v(xfrontend.xfeedback_n.n2)=0.6 v(xfrontend.xfeedback_n.n3)=0.6
