# Diode high-current branch and spreading resistance

The kit's PSP drain junction cannot carry an ESD current in ngspice, because the hv cards put it behind the bulk resistance network (rbulko, rwello, rjundo). Each pad diode therefore gets a second, high-current branch in rx_pad: an ngspice junction diode with zero capacitance behind the spreading resistance R_sp. The MOS in diode_up and diode_down still carries the capacitance, the leakage and the channel conduction. Its drain sits on the same node as the junction branch, behind R_sp, as the drawn drain does, so the channel current of a diode (about 48 mA of diode_down's at the ND peak, with its gate 2.5 V above its PAD-side terminal) crosses the same contacts and vias as the junction current.

## Junction law

The branch uses the ideal current of the kit's JUNCAP2 and nothing else. The saturation current is the bottom term plus the STI-edge term at the drain that each diode's netlist implies. With an even finger count the kit's subcircuit gives the drain an area of W z2/2 and a perimeter of W + ng z2, and with swjuncap = 3 PSP takes the STI edge as the perimeter less W, so ng z2.

| Diode | Drain area | STI edge | idsatrbot (A/m2) | idsatrsti (A/m) | phigbot / phigsti (V) | Is at 21 C |
|---|---|---|---|---|---|---|
| diode_up, w=75.6u ng=14 | 14.36 um2 | 5.32 um | 3.0606e-8 | 3.6127e-15 | 1.0641 / 1.3946 | 4.55e-19 A |
| diode_down, w=70u ng=14 | 13.30 um2 | 5.32 um | 5.397e-8 | 4.0612e-15 | 1.1984 / 1.006 | 7.39e-19 A |

JUNCAP2 scales the saturation current as (T/Tr)^3 exp(phig(Tr)/phit(Tr) - phig(T)/phit(T)), with phig(T) = phig - 7.02e-4 T^2/(1108 + T) and Tr = trj = 21 C. The ngspice diode with tlev=2, eg = phig, xti = 3, gap1 = 7.02e-4, gap2 = 1108 and tnom = 21 follows the same law. The bottom and STI-edge terms are separate diodes because their band-gap parameters differ.

We checked the branch against the kit device at 0.65 V forward bias, comparing the MOS bulk current (channel held off, bulk on its own source) with the branch alone. The current is small enough here that the bulk resistance network does not matter, except at 105 C for diode_down.

| Temperature | diode_up, kit / branch | diode_down, kit / branch |
|---|---|---|
| -40 C | 311 pA / 323 pA | 25 nA / 0.13 nA |
| 27 C | 96.2 nA / 94.4 nA | 176 nA / 170 nA |
| 105 C | 11.6 uA / 7.18 uA | 26.2 uA / 37.8 uA |

The ideal parts agree at 27 C. The differences at the temperature ends are the terms the branch leaves out on purpose: trap-assisted and SRH current in the kit device (visible where the ideal current is small), and the 400 ohm bulk network, which lowers the kit current at 105 C.

## High-current excess, an estimate

Above a few tens of milliamperes the ideal law no longer holds, and two terms of the branch add the drop of a flooded base. ikf halves the slope of the junction current above the knee (high injection, 2 phit per e-fold), and the dbase diode drops nb phit ln(1 + I/ib) in series. Both describe the same conductivity modulation of the base between the drain and the collecting stripe, so together they are one estimate, not two effects.

No measurement lies behind them. ikf, ib and nb were set so that the branch drops 1.37 V (diode_up) and 1.38 V (diode_down) at 1.22 A and 105 C, the estimate of the design review (DR18), where the ideal junction alone gives 1.03 and 0.99 V. It is not a fit to data. The excess stays the conservative design basis, because it keeps the stack high at the 0.3 A of the turn-on instant as well as at the peak (DR14), until a published figure, cited by title and section, supports another. None was found (rsp_published_check in signoff/pending).

benches/junction_branch.sp prints the branch at 0.3 and 1.22 A at -40, 27 and 105 C, and tests/test_junction_branch.py holds the form of the law: above the knee the drop per e-fold of current is (2 + nb) phit within 5 %, and that slope follows the absolute temperature. The test does not hold the estimate's two numbers.

The parameter junction_excess of cells/rx_pad.spice scales both terms so that their drop at the 1.22 A peak moves by that factor. `make sensitivity` reruns the 2 kV zaps at ss_hot with it at 0.8 and 1.2. The run below was made on commit c15b7f3 (landing and diodes as drawn before the redraw recorded in doc/failures/nd_2kv_stack.md).

| 2 kV pad peak at ss_hot (V) | excess x0.8 | excess x1 | excess x1.2 |
|---|---|---|---|
| hbm_ps | 3.886 | 3.953 | 4.020 |
| hbm_nd | 4.053 | 4.130 | 4.208 |

A fifth of the excess moves the PS peak by 67 mV and the ND peak by 78 mV. With 20 % more excess the PS peak of that run would lie above 4.0 V, so the estimate is a term whose error the stack's margin must cover.

## Spreading resistance as drawn

R_sp holds what lies between the junction branch and the rail or pad plate: the diffusion contacts, the Metal1 and Metal2 finger stripes and the via stack up to Metal5. rx_pad places all of it between the pad plate and the node of the junction and the MOS drain. The rail-side part is the smaller one, and the channel current of the MOS crosses its source contacts as well, so this order is the conservative one.

Both diodes are drawn as 7 pairs of fingers. Each drain stripe sits between two gates and serves two fingers, and each inner source stripe serves the two fingers beside it. The geometry script (scripts/geometry.py) reads the drawn cell, counts the cuts of each net on each level, and takes every finger stripe as fed from both ends, so a stripe's distributed resistance is R/12 of its length. The cut and sheet values are the kit's Magic extraction rules at the low, typical and high corners. The table is the output of `build/venv/bin/python scripts/geometry.py build/layout/diode_up.gds --diode PAD VDD` and its diode_down counterpart on the cells committed with this note.

| Cuts | Cont | Via1 | Via2 | Via3 | Via4 |
|---|---|---|---|---|---|
| diode_up, PAD side | 112 | 182 | 273 | 504 | 504 |
| diode_up, VDD side | 580 | 2200 | 2090 | 2090 | 2090 |
| diode_down, PAD side | 98 | 168 | 294 | 392 | 392 |
| diode_down, VSS side | 488 | 1702 | 1628 | 1628 | 1628 |

| Path resistance (ohm), typical | Cont | Via1 to Via4 | Metal1 | Metal2 |
|---|---|---|---|---|
| diode_up, PAD side | 0.152 | 0.118 | 0.011 | 0.005 |
| diode_up, VDD side | 0.029 | 0.017 | 0.008 | |
| diode_down, PAD side | 0.174 | 0.130 | 0.010 | 0.005 |
| diode_down, VSS side | 0.035 | 0.022 | 0.007 | |

| R_sp at 27 C (ohm um) | low | typical | high |
|---|---|---|---|
| diode_up (75.6 um) | 13.6 | 25.7 | 42.6 |
| diode_down (70 um) | 14.1 | 26.8 | 44.4 |

Only the stripes between the two ends of the fingers count as finger metal. The rail bands above and below the fingers carry the source stripes' current straight up through their own vias, and the 9 um tall rail plates hold several times the PAD side's vias, so the rail side is the smaller part of the path.

The via fields on the plates are drawn as single lines of cuts (0.29 um apart across the line and 0.22 um along it, which the kit's Vn.b1 rule allows, where Magic's own large via regions space cuts 0.29 um both ways). Each PAD plate covers the drain straps end to end, each strap carries three Via2 columns, and the rail metal is pulled back 2 to 3.3 um from the PAD side to give back the capacitance. Before that redraw R_sp read 50.1 (diode_up) and 53.9 ohm um (diode_down) at the high corner, and the steps with their cost are in doc/failures/nd_2kv_stack.md.

The drain contacts and the PAD side's via stack dominate. A drain stripe holds one contact column, because a second column widens the drain diffusion, and its bottom junction, by 0.34 um on every stripe, which costs about 9 fF on diode_down.

The clamp's own contacts, Via1 to Via4 and Metal1 and Metal2 finger stripes are counted the same way on the drawn rail_clamp (geometry script, `rclamp_vdd` and `rclamp_vss`, 2.9 and 2.4 mohm typical, 4.7 and 4.3 mohm at the high corner), and so is the driver's supply tap: the driver and the detector land at the far end of the clamp's VDD bands, which the bus mesh puts 2.0 mohm typical (2.4 mohm high) per ampere of clamp current below the bands' mean (`rtap_vdd`). rx_pad places the tap in series with the clamp as well, which costs the stack about 4 mV at the 2 kV peak and errs high. Together these add about 18 mV at the ss_hot peak. The clamp's Metal3 and Metal4 straps are left out. Current crosses a Metal3 strap for at most about 5 um to the next Via3 field of its own net (the Metal4 straps of each net repeat every 10.6 um), and a 5 um Metal4 strap for at most about a row pitch to a Metal5 band of its net. From those widths and pitches the straps add well under 1 mohm on each side, against 4.7 mohm of cuts and stripes at the high corner.

The cut and metal terms follow the metal's temperature coefficient, tc1 = 3.5e-3 per K, so at 105 C the high-corner values become 54 and 57 ohm um. rx_pad takes the three corner values from cells/rx_pad_geometry.spice, which the same script writes from the drawn top cell, and picks one through the kit's rppd sheet resistance (286, 260 and 234 ohm/sq at res_wcs, res_typ and res_bcs map to high, typical and low). This ties the interconnect corner to a poly sheet. It is a proxy, not a physical correlation, and it is the only corner signal that a deck receives.

Two effects are left out. The script counts every cut of a net in parallel, which assumes the current spreads evenly over the stripes, and diode_up's n-well tap is a ring around the fingers, so the base current of its gate-bounded path crosses up to about 10 um of well. Both make the figures above optimistic.

## The kit's ESD diode cards

The kit's diodevdd_2kv and diodevss_2kv carry RS of 289.6 and 200 ohm per unit area at 35 um2 and 58 um of perimeter, about 480 and 330 ohm um. Those are DC fits of STI-bounded diodes with a low ikf, and the kit's diode library says its pad diodes are fitted for reverse bias. An STI-bounded diode sends its current under the trench isolation to a tap a micrometre or more away, at low injection, so its resistance is the well's. The diodes here are gate-bounded, the drain and the collecting stripe are one gate length apart, and at the HBM peak the base is flooded, which the junction branch holds. The card's RS therefore describes a different structure at a different current, and it does not give the ESD figure.

## Check against published data

We found no published TLP data of gate-bounded diodes in this class of process that could be read in full. R_sp therefore rests on the count above and the kit's extraction rules alone, and that check stays open in signoff/pending.
