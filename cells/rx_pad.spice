* rx_pad
.include pad_overlap.spice
.include rx_pad_geometry.spice

.subckt rx_pad PAD VDD VSS

* PROTECTION BLOCKS
xup DRAIN_UP VDD diode_up
xdown DRAIN_DOWN VSS VDD diode_down
xdet VDD_T VSS_C TRIG rc_detector
xdrv VDD_T VSS_C TRIG GATE clamp_driver
xclamp VDD_K VSS_K GATE rail_clamp

* DIODE OVERLAP
xoverlap PAD VDD VSS pad_overlap

* HIGH-CURRENT JUNCTIONS
* R_sp stands for the via stack, finger metal and diffusion contacts between the pad plate and the drawn
* drain. The MOS drain and the junction branch share the node behind it, so the channel current of a
* diode crosses the same cuts as its junction current.
.include corner_pick.spice
.param rsp_up={by_corner(rsp_up_low, rsp_up_typical, rsp_up_high)}
.param rsp_down={by_corner(rsp_down_low, rsp_down_typical, rsp_down_high)}
rup_sp PAD_UP DRAIN_UP {rsp_up/75.6} tc1=3.5e-3
xup_hc DRAIN_UP VDD hc_junction_up
rdn_sp PAD_DOWN DRAIN_DOWN {rsp_down/70} tc1=3.5e-3
xdn_hc VSS DRAIN_DOWN hc_junction_down

* WIRE LOADS FROM THE DRAWN TOP CELL
* The leaves' extraction holds their own metal; only the PAD strap and landing outside them are added.
* The strap runs from the landing, where the zap enters, to each diode's pad plate.
cpad_outside PAD VSS {cpad_outside}
.param rstrap_up={by_corner(rstrap_up_low, rstrap_up_typical, rstrap_up_high)}
.param rstrap_down={by_corner(rstrap_down_low, rstrap_down_typical, rstrap_down_high)}
rstrap_up PAD PAD_UP {rstrap_up} tc1=3.5e-3
rstrap_down PAD PAD_DOWN {rstrap_down} tc1=3.5e-3

.include rail_path.spice
.ends rx_pad

* hc_junction_up, hc_junction_down
* The ideal current is the kit's JUNCAP2 (idsatrbot, idsatrsti, phigbot, phigsti, trj = 21 C) at the drawn drain:
* area w z2/2 and STI edge ng z2, with z2 = 0.38 um, for diode_up (75.6 um, 14 fingers) and diode_down (70 um,
* 14 fingers); tlev=2 with gap1 and gap2 reproduces the JUNCAP2 band-gap law. ikf gives the 2 phit slope of
* high injection and is shared between the bottom and STI terms in proportion to their saturation currents.
* The flooded base drops nb phit ln(1 + I/ib), which is the law of an ideal diode with n = nb and is = ib.
* Keep the widths in step with the cells.
* ikf and the flooded base are an estimate with no measurement behind them (doc/spreading_resistance.md).
* junction_excess scales both so that their drop above the ideal junction at the 1.22 A peak moves by that
* factor: the knee as 1.22 A (ikf/1.22 A)^junction_excess, the base's n in proportion. The design basis is 1.
.param junction_excess=1
.subckt hc_junction_up A K
.param isbot={3.0606e-20*75.6*0.38/2} issti={3.6127e-21*14*0.38} ikf_per_is={1.22*pow(11.7e-3/1.22, junction_excess)/(isbot+issti)}
dbot A j dhc_bot area={75.6*0.38/2}
dsti A j dhc_sti area={14*0.38}
dbase j K dhc_base
.model dhc_bot d is=3.0606e-20 ikf={3.0606e-20*ikf_per_is} eg=1.0641 n=1 xti=3 tnom=21 tlev=2 gap1=7.02e-4 gap2=1108 cjo=0 rs=0
.model dhc_sti d is=3.6127e-21 ikf={3.6127e-21*ikf_per_is} eg=1.3946 n=1 xti=3 tnom=21 tlev=2 gap1=7.02e-4 gap2=1108 cjo=0 rs=0
.model dhc_base d is=1.03e-3 n={0.82*junction_excess} eg=1e-3 xti=0 tnom=27 cjo=0 rs=0
.ends hc_junction_up

.subckt hc_junction_down A K
.param isbot={5.397e-20*70*0.38/2} issti={4.0612e-21*14*0.38} ikf_per_is={1.22*pow(5.4e-3/1.22, junction_excess)/(isbot+issti)}
dbot A j dhc_bot area={70*0.38/2}
dsti A j dhc_sti area={14*0.38}
dbase j K dhc_base
.model dhc_bot d is=5.397e-20 ikf={5.397e-20*ikf_per_is} eg=1.1984 n=1 xti=3 tnom=21 tlev=2 gap1=7.02e-4 gap2=1108 cjo=0 rs=0
.model dhc_sti d is=4.0612e-21 ikf={4.0612e-21*ikf_per_is} eg=1.006 n=1 xti=3 tnom=21 tlev=2 gap1=7.02e-4 gap2=1108 cjo=0 rs=0
.model dhc_base d is=0.40e-3 n={0.82*junction_excess} eg=1e-3 xti=0 tnom=27 cjo=0 rs=0
.ends hc_junction_down
