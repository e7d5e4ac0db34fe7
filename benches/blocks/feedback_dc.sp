* Feedback network operating point and lower edge
.param vdd={vdd}

* supplies and phases, fast-settle open
vdda vdda 0 {vdd}
vfs fs 0 0
vfsb fsb 0 {vdd}

* bias bank for the pseudo-resistor gates, powered
vpd pd 0 0
vpdb pdb 0 {vdd}
iib 0 ibias 1u
xbias ibias vbp vcp vref vpr out vpn pd pdb vdda 0 bias_bank

* reference behind 5 kOhm
vref0 vref0 0 0.6
rref vref0 vref 5k

* electrodes through 100 kOhm, differential ac
vinp inp0 0 dc 0.6 ac 0.5
vinn inn0 0 dc 0.6 ac -0.5
rinp inp0 inp 100k
rinn inn0 inn 100k

* channel with a bench-only ideal amplifier
xcap inp inn xp xn out vref capacitor_array
xfbp xp vref vref vpr fs fsb vdda 0 feedback
vprobe xn xna 0
xfbn xna out vref vpn fs fsb vdda 0 feedback
eota out vref xp xn 1e6
cload out 0 5p

* capacitor array alone, for its values
vcin cin 0 dc 0 ac 1
vcf cf 0 dc 0 ac 1
xcapm cin 0 vg1 vg2 cf 0 capacitor_array
vg1 vg1 0 0
vg2 vg2 0 0

.control
op
let offset_p_mv = 1e3*(v(xp)-v(vref))
let offset_n_mv = 1e3*(v(xn)-v(out))
* add the two junctions on each input node by magnitude
let leak_p_fa = 1e15*(abs(@m.xfbp.xm1.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xfbp.xs1.msky130_fd_pr__pfet_01v8_lvt[ibd]))
let vsg_p_mv = 1e3*(v(vref) - v(vpr))
let vsg_n_mv = 1e3*(v(out) - v(vpn))
let leak_n_fa = 1e15*(abs(@m.xfbn.xm1.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xfbn.xs1.msky130_fd_pr__pfet_01v8_lvt[ibd]))
print offset_p_mv offset_n_mv leak_p_fa leak_n_fa vsg_p_mv vsg_n_mv
print v(xn) v(xfbn.n1) v(xfbn.n2) v(xfbn.n3) v(out) v(xfbn.t) v(vpr) v(vpn)
ac lin 1 1k 1k
let cin_ff = 1e15*imag(-i(vcin))/(2*pi*1k)
let cf_ff = 1e15*imag(-i(vcf))/(2*pi*1k)
let ratio = cin_ff/cf_ff
print cin_ff cf_ff ratio

* take R from the low-frequency asymptote, where |H| = 2 pi f R Cin
ac dec 20 1n 10
let gain = db(v(out))
let gmid = gain[length(gain)-1]
let hmag = mag(v(out))
let freq = real(frequency)
let r_tohm = 1e-12*hmag[0]/(2*pi*freq[0]*ac1.cin_ff*1e-15)
let f_low_calc_hz = 1/(2*pi*r_tohm*1e12*ac1.cf_ff*1e-15)
meas ac f_low_hz when gain=gmid-3 cross=last
print gmid r_tohm f_low_calc_hz
.endc
.end
