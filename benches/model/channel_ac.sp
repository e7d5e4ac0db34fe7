Channel ac response for the model's comparison
* The whole channel in transistors, as the channel's ac bench runs it:
* differential ac from 1 nHz to 1 MHz with the electrodes at 0.6 V.
.include header.spice
.include cells.spice
.include ../channel.inc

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
op
* A railed operating point is the second DC solution, whose response
* would give false edges, so none is written there.
let out_offset_mv = 1000 * abs(v(out) - v(vref))
echo "channel_out_offset_mv = $&out_offset_mv"
if out_offset_mv < 300
  ac dec 20 1n 1meg
  let gain_db = vdb(out)
  wrdata channel_ac.dat gain_db
else
  echo "channel_ac: the operating point has OUT at a rail; no response is written"
end
.endc
.end
