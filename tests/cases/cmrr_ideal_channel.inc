* Ideal channel for the CMRR ratio
* OUT is VREF + 100 (INP - INN) + common_gain ((INP + INN) / 2 - VREF) +
* offset, behind the pin table's electrode and reference impedances. The
* including deck sets common_gain and offset.
vreference vref_source 0 0.6
rreference vref_source vref 5k
rinp inp_source inp 100k
rinn inn_source inn 100k
rpd pd_source 0 1meg
rfs_load fs 0 1meg
bout out 0 v = v(vref) + 100 * (v(inp) - v(inn)) + {common_gain} * ((v(inp) + v(inn)) / 2 - v(vref)) + {offset}
cload out 0 5p
