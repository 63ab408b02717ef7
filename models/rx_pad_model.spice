* rx_pad_model
* The model cards esd_up, esd_down, esd_rail_clamp and esd_driver come from the fit at each corner
* (scripts/model_bench.py). The diode cards hold the pad strap and R_sp of their path.
.include ../cells/rx_pad_geometry.spice

.subckt rx_pad_model PAD VDD VSS
nup PAD VDD esd_up
ndown VSS PAD esd_down
nclamp VDD_K GATE VSS_K esd_rail_clamp
ndriver VDD_T VSS_C GATE esd_driver

* RAIL PATH
.include ../cells/corner_pick.spice
.include ../cells/rail_path.spice
.ends rx_pad_model
