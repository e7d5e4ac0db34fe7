Channel input noise
* .noise from 0.5 Hz to 1 kHz, electrodes tied to the reference through their 100 kOhm.
.include channel.inc

* KLU breaks .noise, so this deck uses the sparse solver.
.option sparse

* electrodes at the reference
vinp inp_source 0 dc 0.6 ac 1
vinn inn_source 0 dc 0.6

* awake and amplifying
vpd pd_source 0 0
vfs fs_source 0 0
rfs fs_source fs 1k

.control
* An operating point with OUT at a rail is the second DC solution that only
* an overload reaches, so no noise is computed there and the run fails.
op
let out_offset_mv = 1000 * abs(v(out) - v(vref))
if out_offset_mv < 300
  noise v(out) vinp dec 20 0.5 1k
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  let input_density = inoise_spectrum
  wrdata noise.dat input_density
  setplot noise2
  let noise_uvrms = 1e6 * inoise_total
  echo "noise_uvrms = $&noise_uvrms"
else
  echo "noise: the operating point has OUT at a rail; no noise is computed"
end
.endc
.end
