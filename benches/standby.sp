* standby
.include ../cells/rx_pad.spice

* SUPPLY AND PAD BIAS
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply VDD 10
vpad bias 0 0.6
rpad bias PAD 50

* PAD UNDER TEST
xdut PAD VDD 0 rx_pad

* Idle current is taken at the end of a transient, since a failed operating point would
* fall back to a transient start without saying so.
.save i(vsupply)
.tran 10n 50u
* The vector is measured plain and scaled after: par() in a measure becomes a node of its own, which
* stalls the time step where the supply current is a few tens of pA.
.meas tran supply_mean avg i(vsupply) from=45u to=50u
.meas tran idd_na param='-supply_mean*1e9'
.end
