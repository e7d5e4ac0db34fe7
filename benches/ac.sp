Channel ac response
* Differential ac from 1 nHz to 1 MHz, and the DC offsets of the input nodes
* and of OUT.
.include channel.inc

* differential input at 0.6 V
vinp inp_source 0 dc 0.6 ac 0.5
vinn inn_source 0 dc 0.6 ac 0.5 180

* awake and amplifying
vpd pd_source 0 0
vfs fs_source 0 0
rfs fs_source fs 1k

.control
set wr_singlescale
set wr_vecnames

* operating point
* The direct Newton solve from the nodesets takes more than ngspice's default
* of 100 iterations, since the pseudo-resistors carry femtoamperes. Past that
* limit ngspice falls back to gmin stepping, whose path ends at the railed
* solution in some mismatch samples at ff_hot, so the limit is raised.
option itl1=500
op
let xp_offset_mv = 1000 * abs(v(xfrontend.xp) - v(vref))
let xn_offset_mv = 1000 * abs(v(xfrontend.xn) - v(out))
echo "xp_offset_mv = $&xp_offset_mv"
echo "xn_offset_mv = $&xn_offset_mv"
let out_offset_mv = 1000 * abs(v(out) - v(vref))
echo "out_offset_mv = $&out_offset_mv"
* Vsg of the pseudo-resistor elements from their gate lines
let gate_p_mv = 1000 * (v(vref) - v(xfrontend.vpr))
let gate_n_mv = 1000 * (v(out) - v(xfrontend.vpn))
echo "gate_p_mv = $&gate_p_mv"
echo "gate_n_mv = $&gate_n_mv"

* response for the edge search
* An operating point with OUT at a rail is the second DC solution that only
* an overload reaches, and its response would give false edges, so none is
* written and the edge search fails.
if out_offset_mv < 300
  ac dec 20 1n 1meg
  let gain_db = vdb(out)
  wrdata ac.dat gain_db
else
  echo "ac: the operating point has OUT at a rail; no response is written"
end
.endc
.end
