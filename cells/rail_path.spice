* rail_path
* Included inside a subcircuit, after corner_pick, by rx_pad and the model's netlist.

* Rail buses between the diodes and the clamp. The rail pins sit at the diode end, so a zap in either
* mode crosses both buses.
.param rbus_vdd={by_corner(rbus_vdd_low, rbus_vdd_typical, rbus_vdd_high)}
.param rbus_vss={by_corner(rbus_vss_low, rbus_vss_typical, rbus_vss_high)}
rvdd_bus VDD VDD_C {rbus_vdd} tc1=3.5e-3
rvss_bus VSS VSS_C {rbus_vss} tc1=3.5e-3

* The driver and detector land at the far end of the clamp's VDD bands, below the bands' mean by the
* clamp current times rtap. Putting rtap in series with the clamp as well costs the stack a few mV.
.param rtap_vdd={by_corner(rtap_vdd_low, rtap_vdd_typical, rtap_vdd_high)}
rvdd_tap VDD_C VDD_T {rtap_vdd} tc1=3.5e-3

* The clamp's own contacts, Via1 to Via4 and finger stripes below its Metal5 bands
.param rclamp_vdd={by_corner(rclamp_vdd_low, rclamp_vdd_typical, rclamp_vdd_high)}
.param rclamp_vss={by_corner(rclamp_vss_low, rclamp_vss_typical, rclamp_vss_high)}
rclamp_vdd VDD_T VDD_K {rclamp_vdd} tc1=3.5e-3
rclamp_vss VSS_K VSS_C {rclamp_vss} tc1=3.5e-3
