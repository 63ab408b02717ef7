* rx_pad_model
* The model cards esd_up, esd_down, esd_rail_clamp and esd_driver come from the fit at each corner
* (scripts/model_bench.py). The diode cards hold the pad strap and R_sp of their path.
.include ../cells/rx_pad_geometry.spice

.subckt rx_pad_model PAD VDD VSS
nup PAD VDD esd_up
ndown VSS PAD esd_down
nclamp VDD_C GATE VSS_C esd_rail_clamp
ndriver VDD_C VSS_C GATE esd_driver

* RAIL BUSES
.include ../cells/corner_pick.spice
rvdd_bus VDD VDD_C {by_corner(rbus_vdd_low, rbus_vdd_typical, rbus_vdd_high)} tc1=3.5e-3
rvss_bus VSS VSS_C {by_corner(rbus_vss_low, rbus_vss_typical, rbus_vss_high)} tc1=3.5e-3
.ends rx_pad_model
