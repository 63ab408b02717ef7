* ramp
.include ../cells/rx_pad.spice

* SUPPLY RAMP
vramp source 0 pwl(0 0 10u {vdd} 20u {vdd})
rsource source VDD 10

* PAD UNDER TEST
xdut PAD VDD 0 rx_pad
cload PAD 0 100f

* The rail carries no decoupling here, so the measured current is the clamp's plus the
* displacement current of the rail's own capacitance.
.save i(vramp)
.tran 10n 20u 0 10n

.meas tran supply_low min i(vramp)
.meas tran idd_peak_ua param='-supply_low*1e6'
.end
