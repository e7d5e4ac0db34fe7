Frozen noise of the fast-settle release
* .noise of the charge that the input capacitors hold while fast-settle is
* closed. When FS falls, the noise across each Cin at that moment is frozen
* and reaches OUT as a step of Cin/Cf times it, so the rms of the difference
* between the two sides, integrated over the whole band, estimates the
* input-referred step. ngspice has no periodic noise analysis, so this is an
* estimate, not a sampled-noise result.
.include channel.inc

* KLU breaks .noise, so this deck uses the sparse solver.
.option sparse

* electrodes at the reference
vinp inp_source 0 dc 0.6 ac 1
vinn inn_source 0 dc 0.6

* awake, fast-settle closed
vpd pd_source 0 0
vfs fs_source 0 {vdd}
rfs fs_source fs 1k

* voltage across each Cin, differenced
* A bench-only controlled source reads the difference; it loads nothing.
efrozen frozen 0 vol = '(v(xfrontend.xn) - v(inn)) - (v(xfrontend.xp) - v(inp))'
rfrozen frozen 0 1g

.control
op
noise v(frozen) vinp dec 20 1 100meg
setplot noise2
let frozen_uvrms = 1e6 * onoise_total
let frozen_out_mvrms = 1e3 * 100 * onoise_total
echo "frozen_uvrms = $&frozen_uvrms"
echo "frozen_out_mvrms = $&frozen_out_mvrms"
.endc
.end
