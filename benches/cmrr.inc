* Common-mode rejection ratio
* Stimulus and ratio of the cmrr bench, also run on an ideal channel by the
* project's tests. Both runs put 1 V of input on the channel: 1 V between the
* electrodes, then 1 V on both.

* inputs at 0.6 V, differential first
vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180

* awake and amplifying
vpd pd_source 0 0
vfs fs_source 0 0
rfs fs_source fs 1k

.control
* An operating point with OUT at a rail is the second DC solution that only
* an overload reaches, so no ratio is computed there and the run fails.
op
let out_offset_mv = 1000 * abs(v(out) - v(vref))
if out_offset_mv < 300
  ac lin 1 50 50
  let differential = mag(v(out))

* 1 V in phase on both electrodes
  alter @vinp[acmag] = 1
  alter @vinn[acmag] = 1
  alter @vinn[acphase] = 0
  ac lin 1 50 50
  let common = mag(v(out))

  let cmrr_db = 20 * log10(ac1.differential / common)
  echo "cmrr_db = $&cmrr_db"
else
  echo "cmrr: the operating point has OUT at a rail; no ratio is computed"
end
.endc
