* driver_trip
.include ../cells/rail_clamp.spice

* HELD RAIL AND TRIG RAMP
* The rail steps up in 5 ns with TRIG held low, which sets the driver on as a zap does. TRIG then
* climbs to the rail over 10 us through 10 kohm, slow against every node of the driver.
vrail source 0 pwl(0 0 5n 1.2)
rrail source VDD 1
vtrig ramp 0 pwl(0 0 1u 0 11u 1.2)
rtrig ramp TRIG 10k

* DRIVER UNDER TEST
* The clamp's gate is the load, with its drain on VSS so that it draws nothing from the held rail.
xdriver VDD 0 TRIG GATE clamp_driver
xload 0 0 GATE rail_clamp

* RAILS FROM 0.7 TO 3 V
* scripts/driver_trip.py reads one file per rail.
.save v(VDD) v(TRIG) v(GATE) v(xdriver.n1)
.control
foreach rail 0.7 0.8 1.0 1.3 1.75 2.4 3.0
  alter @vrail[pwl] = [ 0 0 5e-9 $rail ]
  alter @vtrig[pwl] = [ 0 0 1e-6 0 11e-6 $rail ]
  tran 5n 12u
  wrdata driver_trip_$rail v(VDD) v(TRIG) v(GATE) v(xdriver.n1)
end
.endc
.end
