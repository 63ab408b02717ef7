* corner_pick
* Included inside a subcircuit. The corner index follows the kit's rppd sheet (wcs, typ, bcs), which goes
* with the interconnect corner of the same name: high, typical and low.
.param rsp_corner={(rsh_rppd-260)/26}
.func by_corner(low, typical, high) {rsp_corner > 0.5 ? high : rsp_corner < -0.5 ? low : typical}
