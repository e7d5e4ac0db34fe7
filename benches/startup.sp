Bias bank start-up
* Every bias line of the bank, the pseudo-resistor gate lines among them, and
* the OTA's tail, from the parked state through a release of PD. FS is held
* closed, as the sequencer holds it for the first 488 us. The bench reads
* only nets that the core's layout labels, by their names in the extracted
* core, so it does not run on the schematic (--schematic). Each line must settle within 0.5 mV of its final value: every branch
* current depends on its gate line through at most 1/(n UT), about 30 per
* volt, so 0.5 mV bounds each branch within 2 %.
.include channel.inc

* quiet electrodes
vinp inp_source 0 0.6
vinn inn_source 0 0.6

* release at 10 us with a 5 ns edge
vpd pd_source 0 pwl(0 {vddd} 10u {vddd} 10.005u 0)
vfs fs_source 0 {vddd}
rfs fs_source fs 1k

* Trapezoidal integration rings on the held nodes, so this deck integrates
* with gear.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save pd xfrontend.xcore.xbias_vbn xfrontend.vbp xfrontend.xcore.vcp xfrontend.xcore.xbias_pr_ref xfrontend.vpr xfrontend.vpn xfrontend.xcore.xota_tail
tran 0.1u 400u 0 0.2u
let branch_reference = v(xfrontend.xcore.xbias_vbn)
let branch_mirror = v(xfrontend.vbp)
let branch_cascode = v(xfrontend.xcore.vcp)
let branch_sink_reference = v(xfrontend.xcore.xbias_pr_ref)
let branch_gate_line = v(xfrontend.vpr)
let branch_gate_line_inverting = v(xfrontend.vpn)
let branch_tail = v(xfrontend.xcore.xota_tail)
wrdata startup.dat pd branch_reference branch_mirror branch_cascode branch_sink_reference branch_gate_line branch_gate_line_inverting branch_tail
.endc
.end
