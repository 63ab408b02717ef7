# rx_pad datasheet

rx_pad is the ESD-protected analog input pad of the optical receive path on IHP SG13G2, for 1.2 V
signals. PAD runs straight to the receiver's thin-oxide gate with no series resistor, so the
protection alone sets the pad voltage during a zap.

Two forward-only diodes steer the zap current onto a rail. diode_up conducts from PAD to VDD and
diode_down from VSS to PAD. Each is the drain junction of a gate-off sg13_hv MOS, drawn as seven
pairs of fingers that share a drain. An RC-triggered, gate-driven sg13_hv rail clamp closes the path
between the rails. In a PS zap (PAD positive, VSS grounded) the current takes diode_up onto VDD and
the clamp down to VSS. In an ND zap (PAD negative, VDD grounded) it takes the clamp from VDD to VSS
and diode_down up to PAD. No junction is driven into breakdown in either mode.

```
                  diode_up (sg13_hv_pmos, gate off)
        ┌────────────►|─────────────┐
        │                           │
        │                  VDD ─────┴──────┬───────────────┬────────────────┐
        │                                  │               │                │ drain
  PAD ──┤                             rppd ┴               │                │
        │                                  ├─ TRIG ──► clamp_driver ─ GATE ─► rail_clamp
        │                         cap_cmim ┬               │                │ sg13_hv_nmos
        │                                  │               │                │ 32 mm, L 0.45 um
        │                  VSS ─────┬──────┴───────────────┴────────────────┘ source
        │                           │
        └────────────|◄─────────────┘
                  diode_down (sg13_hv_nmos, gate off, in a P+ ring on VSS)
```

In simulation each diode also carries a high-current junction branch with the spreading resistance
R_sp in series, and an overlap adder beside it (see Spreading resistance and Extracted overlap
below). Neither is a drawn device.

## Ports

| Port | Direction | Role | Pin |
|---|---|---|---|
| PAD | analog input | receiver input and ESD entry, wired to the thin-oxide gate with no series resistor | TopMetal2 landing over the TopMetal1 bridge between the two PAD plates, bond pad not included; the bond pad must meet it on TopMetal2 and TopMetal1 |
| VDD | supply | 1.2 V rail, diode_up's cathode, the clamp's drain, the detector and driver supply, and diode_down's N+/n-well guard ring | TopMetal2 bus |
| VSS | ground | diode_down's anode and P+ ring, the clamp's source | TopMetal2 bus |

The PAD straps in the stack start on the landing's TopMetal1. A bond pad on TopMetal2 alone puts
the landing's 18 TopVia2 in series with both straps, 0.122 ohm at the high corner, about 0.19 V
more on the PS and ND peaks at ss_hot (geometry script; not simulated). The kit's bondpad cell
stacked down to TopMetal1 meets the landing on both metals. Its capacitance is part of the 100 fF
load that the bandwidth row gives the bond pad and the receiver.

## Blocks

| Block | Content | Drawn |
|---|---|---|
| diode_up | gate-off sg13_hv_pmos, 14 fingers of 5.4 um (75.6 um), L 0.8 um | 22.5 x 30.3 um |
| diode_down | gate-off sg13_hv_nmos, 14 fingers of 5 um (70 um), P+ ring on VSS, guard ring on VDD 15 um from every N+ | 47.2 x 37.5 um |
| rc_detector | rppd of about 250 kohm from VDD to TRIG, cap_cmim of about 3 pF to VSS | 61.9 x 51 um |
| clamp_driver | trip stage at 0.6 of the rail or higher, middle stage with release latch, 2 mm output pull-up, ramp hold, 10 kohm GATE bleed | 37.4 x 193.6 um |
| rail_clamp | sg13_hv_nmos, 1600 fingers of 20 um (32 mm) in eight rows, L 0.45 um | 171.3 x 193.6 um |
| rx_core | the five leaves, TopMetal rail buses, PAD strap and landing | 348.3 x 193.6 um |

The rail pins sit at the diode end of rx_core, so a zap in either mode crosses both rail buses.
rx_core holds no bond pad, and the bond pad's capacitance is outside the 120 fF row.

## Operating range

| Parameter | Range | Typical |
|---|---|---|
| Supply VDD | 1.08 to 1.32 V | 1.2 V |
| Temperature | -40 to 105 C | 27 C |
| Pad signal | 0 to 1.2 V | |
| HBM, PS and ND | 2 kV, pad peak at most 4.0 V over 1.5 us | |
| HBM, PS and ND, stretch | 4 kV, pad peak at most 5.0 V, judged on the model alone | |

The locked sign-off corners are these:

| Corner | Process | VDD (V) | Temperature (C) | Passives (res, cap, hbt) |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_cold | ss | 1.08 | -40 | wcs |
| ss_hot | ss | 1.08 | 105 | wcs |
| ff_hot | ff | 1.32 | 105 | bcs |

Every extracted figure takes the wiring capacitance from Magic's typical extraction style at every
corner. The cap setting moves only the MIM capacitor. With the kit's maximum-capacitance extraction
style the pad capacitance exceeds 120 fF at ss_hot and ss_cold.

In the CI run of commit 6ac989a both 2 kV zaps hold the pad below 4.0 V at every locked corner, at
most 3.726 V (PS) and 3.849 V (ND), both at ss_hot. The 4 kV rows come from the model and gate
nothing. They hold 5.0 V at tt, ss_cold and ff_hot and miss it at ss_hot (see Model).

## Specification

| Row | Condition | Limit | Corners |
|---|---|---|---|
| ps_2kv_typical | +2 kV HBM (100 pF, 1.5 kohm, 7.5 uH) into PAD, VSS grounded, VDD floating with 50 pF, pad peak | at most 4.0 V | tt |
| ps_2kv | as ps_2kv_typical | at most 4.0 V | every corner |
| nd_2kv | -2 kV HBM, VDD grounded, VSS floating with 50 pF, pad magnitude | at most 4.0 V | every corner |
| clamp_on_time | 0 to 1.2 V step on VDD, 5 ns rise, 10 ohm source | at least 300 ns | every corner |
| clamp_on_time_mismatch | as clamp_on_time, 20 mismatch samples | at least 300 ns | tt |
| clamp_release_stability | falls of the source current through half its peak | exactly 1 | every corner |
| ramp_false_trigger | peak supply current on a 10 us supply ramp, no decoupling | at most 5 uA | every corner |
| ramp_mismatch | as ramp_false_trigger, 20 mismatch samples | at most 5 uA | ff_hot |
| pad_capacitance | PAD at 0.6 V, bond pad excluded, wiring from the typical extraction | at most 120 fF | every corner |
| bandwidth | 50 ohm source, 100 fF on PAD | at least 12 GHz | every corner |
| standby_current | 1.2 V, 27 C | at most 200 nA | tt |
| standby_every_corner | each corner's own supply and temperature, recorded only | 200 nA | every corner |
| pad_leakage | PAD swept 0 to 1.2 V at 105 C, largest magnitude | at most 50 nA | every corner's process and supply |
| detector_time_constant | RC detector loaded by the driver and clamp gate | 0.1 to 1.0 us | every corner |
| model_agreement | model PS 2 kV peak against the transistors | at most 10 % | every corner |
| ps_4kv_model, nd_4kv_model | 4 kV HBM on the model, recorded only | 5.0 V | every corner |
| ps_2kv_model | the model's own PS 2 kV peak (a row of the project's own) | at most 4.0 V | every corner |
| model_release_agreement | the model's on-time against the transistors' (a row of the project's own) | at most 20 % | ss_cold, ff_hot |

## Results

The table below is generated by scripts/results_table.py from the spec folder of
`signoff run signoff/rx_pad.toml`, and its first line names the run it was taken from. It holds every
row of the pad's specification at every locked corner. The test mux's select-logic rows are not built
and stand in Pending. The Source column gives the netlist behind each
figure, so a row met on the schematic or on the model says so there instead of "extracted".

<!-- results: begin -->
Generated by scripts/results_table.py from the run `signoff run signoff/rx_pad.toml` in the CI run of commit 6ac989a (signoff 1.6c). Extracted means the merged Magic extraction of every drawn leaf, with rx_pad's junction branches, overlap adders and the bus, pad strap and outside metal values of the drawn top cell. Model means the Verilog-A model fitted at each corner on the extracted leaves.

| Row | tt | ss_cold | ss_hot | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| ps_2kv_typical | 3.254 |  |  |  | V | extracted |
| ps_2kv | 3.254 | 3.37 | 3.726 | 3.117 | V | extracted |
| nd_2kv | 3.289 | 3.43 | 3.849 | 3.127 | V | extracted |
| clamp_on_time | 1602 | 1923 | 1735 | 1299 | ns | extracted |
| clamp_on_time_mismatch | 1572 to 1633 (20 samples) |  |  |  |  | extracted |
| clamp_release_stability | 1 | 1 | 1 | 1 |  | extracted |
| ramp_false_trigger | 3.736 | 3.472 | 3.462 | 4.639 | uA | extracted |
| pad_capacitance | 115.6 | 116.7 | 117.9 | 114.6 | fF | extracted |
| bandwidth | 14.63 | 14.54 | 14.44 | 14.71 | GHz | extracted |
| standby_current | 0.9566 |  |  |  | nA | extracted |
| pad_leakage | 0.3528 | 4.832 | 4.832 | 0.8689 | nA | extracted |
| detector_time_constant | 0.7516 | 0.8929 | 0.9188 | 0.6219 | us | extracted |
| model_agreement | 0.2031 | 0.3611 | 0.1283 | 0.1062 | % | model against extracted |
| ps_4kv_model | 3.846 | 4.091 | 5.177 | 3.603 | V | model |
| nd_4kv_model | 3.98 | 4.279 | 5.419 | 3.631 | V | model |
| ps_2kv_model | 3.247 | 3.358 | 3.722 | 3.114 | V | model |
| model_release_agreement |  | 2.652 |  | 6.602 | % | model against extracted |
| standby_every_corner | 0.9566 | 0.001881 | 38.29 | 706.8 | nA | extracted |
| ramp_mismatch |  |  |  | 4.599 to 4.694 (20 samples) |  | extracted |

Every figure that the benches print, from the same run:

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| hbm_ps | pad_peak_v | 3.254 | 3.37 | 3.726 | 3.117 |
| hbm_ps | early_peak_v | 3.254 | 3.37 | 3.726 | 3.117 |
| hbm_ps | late_peak_v | 2.642 | 2.757 | 3.079 | 2.505 |
| hbm_ps | rail_early_v | 1.915 | 2.015 | 2.087 | 1.811 |
| hbm_nd | pad_peak_v | 3.289 | 3.43 | 3.849 | 3.127 |
| hbm_nd | early_peak_v | 3.289 | 3.43 | 3.849 | 3.127 |
| hbm_nd | late_peak_v | 2.698 | 2.843 | 3.154 | 2.528 |
| hbm_nd | rail_early_v | 1.915 | 2.015 | 2.089 | 1.811 |
| on_time | on_time_ns | 1602 | 1923 | 1735 | 1299 |
| on_time | crossings | 1 | 1 | 1 | 1 |
| on_time | rail_min_v | 0.7113 | 0.8004 | 0.735 | 0.6111 |
| on_time | current_peak_ma | 48.87 | 39.96 | 46.5 | 58.89 |
| ramp | idd_peak_ua | 3.736 | 3.472 | 3.462 | 4.639 |
| pad_cap | cpad_ff | 115.6 | 116.7 | 117.9 | 114.6 |
| bandwidth | f3db_ghz | 14.63 | 14.54 | 14.44 | 14.71 |
| standby | idd_na | 0.9566 | 0.001881 | 38.29 | 706.8 |
| leakage | ipad_na | 0.3528 | 4.832 | 4.832 | 0.8689 |
| detector | tau_us | 0.7516 | 0.8929 | 0.9188 | 0.6219 |
| model | ps_transistor_v | 3.254 | 3.37 | 3.726 | 3.117 |
| model | ps_model_v | 3.247 | 3.358 | 3.722 | 3.114 |
| model | ps_error_pct | 0.2031 | 0.3611 | 0.1283 | 0.1062 |
| model | ps_4kv_v | 3.846 | 4.091 | 5.177 | 3.603 |
| model | nd_4kv_v | 3.98 | 4.279 | 5.419 | 3.631 |
| model | release_transistor_ns | not run | 1923 | not run | 1299 |
| model | release_model_ns | not run | 1872 | not run | 1213 |
| model | release_error_pct | not run | 2.652 | not run | 6.602 |
| model | diode_up_rsp_ohm | 0.3954 | 0.4905 | 0.8154 | 0.2781 |
| model | diode_down_rsp_ohm | 0.4372 | 0.5464 | 0.9098 | 0.3016 |
| model | clamp_vth_v | 0.6613 | 0.7678 | 0.6682 | 0.5354 |
| model | clamp_beta | 7.3994 | 10.004 | 4.5954 | 5.0171 |
| model | clamp_gsat | 6.884 | 6.599 | 5.756 | 7.1 |
| model | clamp_worst_correlation | 0.916 | 0.922 | 0.912 | 0.909 |
| model | trigger_tau_us | 0.7494 | 0.8921 | 0.918 | 0.6194 |
| model | trigger_vtrip_v | 0.6484 | 0.7578 | 0.6266 | 0.4953 |
| model | trigger_ratio | 0.6824 | 0.7038 | 0.6729 | 0.5805 |
| model | trigger_slope | -0.436 | -0.4802 | -0.3818 | -0.5089 |
| model | driver_delay_ns | 0.7313 | 0.6318 | 0.8715 | 0.9223 |
<!-- results: end -->

## Model

The Verilog-A model (models/) stands in for the transistors in records too long for CI, the
4 kV zaps first of all. OpenVAF compiles each module into an OSDI library (`make model`), and
models/rx_pad_model.spice wires them as rx_pad is wired, with the same rail buses. Every
parameter is fitted again at each corner by the model bench (scripts/model_bench.py) from block
simulations on the extracted leaves, so the model holds at the corner that fitted it and
nowhere else.

| Module | Law |
|---|---|
| esd_diode | V = n vt ln(1 + I/is) + nhi vt ln(1 + I/ikf) + rsp I, plus a constant capacitance cj |
| esd_clamp | Vov = 2 nsub vt ln(1 + exp((Vgs - vth)/(2 nsub vt))), Id = beta Vov^2 / (1 + beta Vov / gsat) tanh(Vds / (alpha Vov + vdmin)) (1 + lambda abs(Vds)), with cgs, cgd and cds |
| esd_trigger | tau dTRIG/dt = rail - TRIG. The state turns on while TRIG < ratio_on rail and rail > vtrip, and holds while TRIG < (ratio + slope (rail - 1.2) - latch (1 - state)) rail and GATE > vhold. delay d(state)/dt follows the decision, and GATE is driven to state x rail through rout |

| Parameter | Block simulation at the corner | Method |
|---|---|---|
| is, nhi, rsp | rx_pad with both rails grounded, 20 mA to 3 A forced into PAD (diode_up) and out of it (diode_down) | least squares on the voltage; rsp then holds R_sp and the pad strap. n is held at 1 and ikf at 1 mA, because above 20 mA the junction and the flooded base add to one slope and the knee lies below the range |
| cj | the same deck, AC at 0 V | half of the pad capacitance to each diode |
| vth, nsub, beta, gsat, alpha, vdmin, lambda | rail_clamp, gate 0 to 3.5 V and drain 0 to 4 V in 0.05 V steps | least squares on the relative current, weighted toward gate near drain; beta is the gain at low overdrive and gsat the transconductance at high overdrive, each set by its own end of the grid |
| cgs, cgd, cds | rail_clamp, AC with the gate off | from the gate and drain currents |
| tau | rc_detector, clamp_driver and rail_clamp on a stiff 1.2 V step | TRIG to 1 - 1/e of the rail |
| vtrip, vhold | the same blocks on 1 ns steps through 1 ohm | lowest step that turns the clamp on (bisection to 22 mV); vhold is taken equal to vtrip |
| ratio, slope | the same blocks on 1.2 V steps through 4 and 20 ohm | collapsed rail against the model detector's TRIG where the supply current halves |
| delay | the same blocks under a 2 kV zap onto VDD with 50 pF | bisection until the model's first rail peak equals the transistors' |

ratio_on (0.6), rdet (250 kohm), rout (1 ohm), latch (1) and the 5 mV width of each decision are
fixed. ratio_on matters only on slow ramps, where TRIG is not near zero; the trip of the drawn
first stage is the driver_trip_ratio row of the driver's own configuration.

Every fit fails, and the bench with it, when a fitted parameter ends within 1e-4 of its range of
its start or of a bound, and the bench names the parameter. The bisections fail when the answer lies
in the first or last step of their range. The diodes are fitted where the zaps carry them: below
20 mA the fitted diode reads up to 160 to 320 mV high, because it leaves out the MOS drain's own
junction, and no record of the model reaches that range.

The bench then runs hbm_ps at 2 kV on the transistors and on the model and prints ps_error_pct,
the absolute difference of the two pad peaks over the transistor peak (model_agreement, at most
10 %). It runs hbm_ps and hbm_nd at 4 kV on the model alone (ps_4kv_v, nd_4kv_v) and prints
ps_4kv_beyond_breakdown and nd_4kv_beyond_breakdown as 1 when the pad passes 5.3 V, the lowest
BVDSS of diode_down's gate-grounded hv NMOS. At ss_cold and ff_hot it runs the on-time bench on
both and prints the two release times (model_release_agreement, at most 20 %). The model's own
2 kV peak is held to 4.0 V (ps_2kv_model), so that a slip in a block shows on the model too. The
planted fault clamp_quarter_fingers draws and writes the clamp with 200 pairs instead of 800. It
cuts the fitted beta four-fold (4.595 to 1.149 at ss_hot), and the model's 2 kV peak reaches
4.648 V there, so ps_2kv_model fails (`signoff sim signoff/rx_pad.toml model --corner ss_hot` on a
patched copy).

In the run named in Results the model meets model_agreement at every corner within 0.4 % and
model_release_agreement within 7 %. At 4 kV it holds the pad at or below 4.28 V at tt, ss_cold and
ff_hot. At ss_hot it reads 5.177 V (PS) and 5.419 V (ND), above the 5.0 V stretch limit. The ND
figure also lies above 5.3 V, where diode_down's hv NMOS may break down and neither this model nor
the kit's cards hold, so it is no prediction of the pad, only a sign that 4 kV ND at ss_hot is
outside what this pad holds.

The model leaves out what these records do not reach. Below 20 mA the diodes read high. Reverse breakdown and the parasitic npn are
not modelled. The capacitances are constant. The trigger has no ramp hold, so the model says
nothing about the ramp row. The clamp law is odd in Vds and holds for a clamp that conducts one
way only.

## Curves

The curves are made outside CI by `make plots`, which reruns the benches through `signoff sim`
(scripts/plot_curves.py) and draws the core (scripts/plot_layout.py). They illustrate the rows above
and are not sign-off figures.

- ![2 kV zaps at ss_hot](plots/zaps_ss_hot.png) Both 2 kV zaps (PS and ND) at ss_hot, with PAD, the floating rail and GATE.
- ![On-time at tt](plots/on_time_tt.png) The clamp on-time step at tt (0 to 1.2 V in 5 ns through 10 ohm).
- ![Pad capacitance against pad voltage](plots/pad_cap_vs_v.png) PAD capacitance over 0 to 1.2 V. The row is judged at 0.6 V. At ss_hot the sweep rises from about 0.9 V, where the pad nears the 1.08 V rail, to 120.3 fF at 1.2 V, 0.3 fF above the 120 fF that the row holds at 0.6 V (117.9 fF there), in the `make plots` run on commit 183e01f that drew this plot. A receiver biased near the rail at ss_hot sees that figure, not the row's.
- ![Bandwidth at tt](plots/bandwidth_tt.png) Response from a 50 ohm source with 100 fF on PAD at tt.
- ![Leakage at 105 C](plots/leakage_105c.png) PAD current over 0 to 1.2 V at 105 C.
- ![4 kV zaps on the model](plots/model_4kv_ss_hot.png) The 4 kV PS and ND zaps from the model at ss_hot, the corner where they pass 5.3 V.
- ![rx_core as drawn](plots/rx_core.png) The drawn core with the PAD landing and the rail buses.

## Spreading resistance

The kit's PSP drain junction cannot carry an ESD current in ngspice, because the hv cards put it
behind the bulk resistance network. Each diode therefore has a second branch in rx_pad, an ngspice
junction diode with zero capacitance behind R_sp. The MOS keeps the capacitance, the leakage
and the channel conduction.

The branch takes the ideal current of the kit's JUNCAP2, a bottom term and an STI-edge term from the
drain geometry that each netlist implies, and follows JUNCAP2's temperature law. This gives a
saturation current of 4.55e-19 A for diode_up and 7.39e-19 A for diode_down at 21 C, computed from the kit's
parameters. The flooded base and high injection are in the branch itself. Their size is an
estimate with no measurement behind it, set to 1.37 and 1.38 V at 1.22 A and 105 C, and 20 % of it
moves the 2 kV peaks at ss_hot by 67 mV (PS) and 78 mV (ND) (`make sensitivity`, recorded in the
note "Diode high-current branch and spreading resistance"). benches/junction_branch.sp prints the
branch at 0.3 and 1.22 A at -40, 27 and 105 C. The MOS drain sits behind R_sp on the node of the
branch, as the drawn drain does.

R_sp holds the diffusion contacts, the Metal1 and Metal2 finger stripes and the via stack up to
Metal5. scripts/geometry.py reads the drawn cell, counts the cuts of each net on each level in
parallel and takes every finger stripe as fed from both ends (R/12 of its length), with the kit's
Magic extraction values at the low, typical and high corners. The figures below are its output
(`scripts/geometry.py build/layout/diode_up.gds --diode PAD VDD` and the diode_down counterpart) on
the cells committed with the note "Diode high-current branch and spreading resistance".

| R_sp (ohm um) | low, 27 C | typical, 27 C | high, 27 C | high, 105 C |
|---|---|---|---|---|
| diode_up (75.6 um) | 13.6 | 25.7 | 42.6 | 54 |
| diode_down (70 um) | 14.1 | 26.8 | 44.4 | 57 |

The drain contacts and the PAD-side via stack dominate (typical, diode_down: 0.174 ohm in contacts
and 0.130 ohm in Via1 to Via4 against 0.015 ohm of finger metal). The plates' via fields are single
lines of cuts, and each PAD plate covers the drain straps end to end with three Via2 columns on each
strap. A second contact column per drain
would widen every drain stripe by 0.34 um and cost about 9 fF on diode_down. rx_pad picks the corner
value through the kit's rppd sheet (286, 260 and 234 ohm/sq for high, typical and low). That is a
proxy and not a physical correlation.

The count assumes the current spreads evenly over the stripes, and it leaves out up to about 10 um of
well under diode_up's ring tap. Both make R_sp optimistic. The kit's diodevdd_2kv and diodevss_2kv
cards (about 480 and 330 ohm um) describe STI-bounded diodes at low injection and do not give this
figure. In the ND stack at ss_hot, diode_down's R_sp takes 0.98 V of the 3.85 V peak, and in the PS
stack diode_up's takes 0.88 V of 3.73 V (`make stack`, in the note "ND 2 kV peak above 4.0 V at
ss_hot", section "Attempts on the PAD side").

The check against published data is open (rsp_published_check). No published TLP data of
gate-bounded diodes in this class of process was read in full, so R_sp rests on the count of drawn
cuts and stripes and the kit's extraction rules alone.

## Extracted overlap

Magic writes every extracted finger with pre_layout=0, which drops the PSP cards' outer fringe, and
adds the capacitance of the drawn metal. The gate overlap that neither gives is added by the
subcircuit pad_overlap, written by scripts/overlap_adder.py from the drawn diodes. The figures for
diode_down (70 um at 0.6 V, tt) come from `signoff run signoff/diode_down.toml` on the committed
layout and from scripts/overlap_adder.py, as the note "Extracted diode capacitance against the
process specification" gives them.

| diode_down part | Extracted (fF/um) | Process specification (fF/um) |
|---|---|---|
| gate overlap (PSP 0.205 plus Magic 0.038) | 0.243 | 0.45 |
| drain junction | 0.164 | 0.152, bottom only |
| other drain metal to VSS | 0.198 | |
| the cell's own row, diode_down_cap | 0.604 | |

The junction agrees within 8 %, and the excess is the sidewall that the bottom-only figure leaves
out. The overlap is short by 0.207 fF/um, so pad_overlap adds 14.5 fF beside diode_down. For
diode_up (75.6 um, PMOS) PSP gives 0.051 fF/um and Magic 0.059 fF/um against 0.35 fF/um, and the
adder is 18.1 fF. The rows overlap_basis_up and overlap_basis_down hold the PSP figures within 10 %
at every corner, and CI checks that the committed pad_overlap equals a fresh one. rx_core's extracted
PAD capacitance is also checked against the diodes plus adders and outside metal, within 5 % at
every corner.

## Guard ring

diode_down's N+ sits in a P+ ring on VSS, with an N+/n-well guard ring on VDD around both. Every N+
diffusion of diode_down keeps 15.0 um from the guard ring's n-well, and every n-well in rx_core,
diode_up's included, keeps at least 15 um. scripts/layout_rules.py measures both in `make check`,
and the planted fault guard_ring_too_close (diode_down drawn with 5 um) must fail the cell's check.
The check covers rx_core only, so an n-well placed outside the cell is not measured against
diode_down.

In an ND zap diode_down's drain injects electrons into the p-well, and the grounded guard ring
collects them. The drain, substrate and ring then form a lateral npn from VDD to PAD that bypasses
the clamp. "ESD Failure Analysis of Analog Input/Output Circuits in 0.18 um CMOS", section 4, shows
this failure at the corner of an N+/n-well guard ring and prescribes a larger spacing, with no figure.
The npn is kept weak here in three ways:

- The P+ ring on VSS between drain and guard ring holds the base near VSS.
- The collector current falls roughly as exp(-d/Ln), and 15 um is about forty times the 0.38 um drain stripe.
- The ring keeps the same spacing at its corners as on its sides.

The ring also serves latch-up, and the rule script measures the kit's LU.b (every N+ outside a well
within 20 um of a substrate tie). No published guard-ring spacing data was read in full and no kit
model represents the npn, so the distance rests on the cited paper and this argument
(guard_ring_published_data).

## Crossings and mismatch

`make crossings` (signoff run sweeps/crossings.toml) crosses process, supply, temperature and the
passives outside the locked corners. The run at 39a2228, recorded in the document "Crossings", has
14 crossings, no miss and the verdict SIGNOFF PASS. Its extremes are these:

| Row | Worst crossing | Value | Limit |
|---|---|---|---|
| ps_2kv | ff_hot_slow_passives | 3.561 V | at most 4.0 V |
| nd_2kv | ff_hot_slow_passives | 3.684 V | at most 4.0 V |
| clamp_on_time | ss_hot_fast_passives | 1224 ns | at least 300 ns |
| ramp_false_trigger | ff_hot_slow_passives | 4.807 uA | at most 5 uA |
| pad_capacitance | ss_hot_fast_passives | 117.9 fF | at most 120 fF |
| pad_leakage | ff_hot_low_supply | 28.62 nA | at most 50 nA |
| detector_time_constant | ff_hot_slow_passives | 0.9228 us | 0.1 to 1.0 us |
| standby_current | ff_cold_high_supply | 0.02158 nA | at most 200 nA |

clamp_release_stability reads 1 at every crossing. pad_leakage is taken there at each crossing's own
temperature, not at 105 C as in the locked rows. It peaks where the pad sits above a 1.08 V rail,
because diode_up's channel then conducts. The crossings hold no bandwidth figure, and standby only at
the fast, cold, 1.32 V crossing, where its measure once stalled the deck. The
crossings that once missed are also kept as rows of a configuration of their own, which CI runs (the
ramp at -40 C and 1.32 V with 20 samples at sf_cold_high_supply, and the leakage at 105 C with a
1.08 V rail). The ramp's worst crossing, fast transistors at 105 C and 1.32 V with slow passives,
is a corner of that configuration as well, with its own row and 20 mismatch samples. In the CI run
of commit 6ac989a it reads 4.807 uA, and 4.766 to 4.861 uA over the samples, against 5 uA.

The driver's first-stage trip is the driver_trip_ratio row of signoff/clamp_driver.toml (at least
0.6 of the rail at seven held rails from 0.7 to 3 V). In the same run its lowest value is 0.619 at
ss_cold near 1.75 V, where the driver does not turn on at a 0.7 V rail, and 0.656 to 0.707 at the
other corners.

The mismatch rows run 20 samples, which signoff draws with fixed seeds. In the CI run of commit
6ac989a (signoff 1.6c):

| Row | Corner | Nominal | 20 samples | Limit |
|---|---|---|---|---|
| clamp_on_time_mismatch | tt | 1602 ns | 1572 to 1633 ns | at least 300 ns |
| ramp_mismatch | ff_hot | 4.639 uA | 4.599 to 4.694 uA | at most 5 uA |
| ramp_slow_passives_mismatch | ff_hot_slow_passives | 4.807 uA | 4.766 to 4.861 uA | at most 5 uA |

ff_hot gives the highest ramp current of the locked corners, and fast transistors with slow
passives the highest of every corner run. The ramp's hand-over depends on the trip stage's
matching. The widest sample there leaves 0.14 uA to the limit.

## Pending

The open items are listed in signoff/pending, which `make check` prints in CI. The figures in this
table are as that list gives them.

| Item | Reason |
|---|---|
| rail_clamp:spec:clamp_vds_1a22 | 1.25 V at ss_hot against 1.2 V for the 32 mm clamp. About 38 mm would meet it and take the ramp at fast transistors with slow passives (4.86 uA over mismatch) past 5 uA. Both 2 kV stacks hold 3.9 V without it. |
| cut_pulsed_limits | The pulsed limits per contact and via are design values. The cited papers were read in abstract only and give no figure for this stack. |
| rsp_published_check | R_sp rests on the count of drawn cuts and stripes. No published gate-bounded diode TLP data was read in full. |
| guard_ring_published_data | The 15 um distance rests on the cited ND failure analysis and the guard-ring argument. No published spacing data was read in full. |
| model_4kv_ss_hot | The 4 kV stretch rows read 5.177 V (PS) and 5.419 V (ND) at ss_hot on the model, above 5.0 V, and ND above the 5.3 V breakdown where no model here holds. |
| rx_pad:faults:detector_rc_swapped | The patch swaps R and C in the detector's netlist only, and the detector is now simulated from its extraction, so the patched runs stop at signoff's netlist match. detector_cap_small plants the slip in the drawn detector and is caught. |
| rx_pair | The matched differential pad pair of the specification's later work is not built yet. |
| analog_mux | The analog mux of the specification's later work is not built yet. |
| hbm_other_pins | PD, NS and the rail zaps are not built yet as benches and rows. |
| tlp | The 100 ns TLP curves in four pin combinations are not built yet. |
| vftlp | The very fast TLP figure and the CDM section are not built yet. |
| rx_pad:spec:atb_logic_bench | The test mux's select logic is not built yet. |
| rx_pad:spec:atb_logic_reset | The test mux's select logic is not built yet. |
| rx_pad:spec:atb_flow_setup_slack | The test mux's select logic is not built yet. |
| rx_pad:spec:atb_flow_hold_slack | The test mux's select logic is not built yet. |
| rx_pad:spec:atb_flow_violations | The test mux's select logic is not built yet. |
