* Pin sources
* Supplies, reference, bias and electrode impedances of the pin table.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* electrodes behind 100 kOhm
rinp inp_source inp 100k
rinn inn_source inn 100k

* reference behind 5 kOhm
vreference vref_source 0 0.6
rreference vref_source vref 5k

* bias current, off while PD is high
* The bench's bias source follows the PD source, so it switches with PD's edges.
bbias 0 ibias i = 1u * max(0, min(1, 1 - v(pd_source) / {vddd}))
rbias ibias 0 100meg
cbias ibias 0 2p

* power-down behind 1 kOhm
rpd pd_source pd 1k

