# ND 2 kV peak above 4.0 V at ss_hot

## Failure

On the extracted leaves with the drawn buses and pad strap, hbm_nd reads 4.07 V at ss_hot against the 4.0 V row. hbm_ps reads 3.92 V there, and every other corner stays at or below 3.46 V (ss_cold, 3.457 V in the CI run of commit 16e92af). The stack at the 1.22 A peak (17.8 ns, probed on the ss_hot run of `signoff run signoff/rx_pad.toml --only spec`):

| Part | Drop |
|---|---|
| diode_down junction branch, 105 C | 1.38 V |
| diode_down R_sp, high corner at 105 C | 1.15 V |
| pad strap from the landing to diode_down | 0.19 V |
| VSS and VDD buses | 0.10 V |
| rail_clamp, gate at the rail | 1.25 V |
| pad | 4.07 V |

R_sp takes 1.6 times the 0.7 V that the stack table of the plan allows. Its largest terms are the drain's single contact column and the Via1 to Via4 stack at the kit's high extraction values (22 ohm a contact, 20 ohm a via). A second contact column or a wider drain adds junction area at the pad, and the pad capacitance is already within 2 fF of 120 fF in rx_core.

## Attempts

All at ss_hot, on the extracted leaves, each with the figure of that run.

1. Clamp of 24 mm (600 pairs), diodes as first drawn with R_sp at the high corner of 63 and 66 ohm um as counted then (the count also took the rail bands that graze the fingers for finger stripes), no pad strap, buses at the 0.04 ohm target: PS 4.12 V, ND 4.26 V.
2. Clamp of 32 mm (800 pairs in eight rows), the rest as in 1: PS 4.03 V, ND 4.16 V. The clamp's VDS at 1.22 A fell from 1.35 V to 1.25 V. Going further costs the ramp row: a 34 mm clamp gave 4.86 uA at ff_hot (4.92 uA over mismatch) against 5 uA.
3. Rail plates of the diodes 9 um tall, which doubles the rail-side vias at no pad capacitance, R_sp counted on finger stripes alone (50 and 54 ohm um at the high corner), and the drawn top cell with its buses (0.033 and 0.034 ohm high) and pad strap: PS 3.92 V, ND 4.07 V. Giving the PAD plates every TopVia1 row takes ND to 4.05 V and rx_core to 119.2 fF at ss_hot, so one row is spared (118.4 fF).

A fourth run combined the 34 mm clamp with every rail TopVia1 row: ND 4.03 V, but pad_cap 123.5 fF, so it is no candidate.

## Every term in

The review of attempt 3 found three terms missing from the simulated stack, and each is now in rx_pad:

- each diode's MOS drain sits behind R_sp on the node of its junction branch, as the drawn drain does, where it had sat on the pad plate with its channel current bypassing the cuts;
- the clamp's own contacts, Via1 to Via4 and finger stripes (scripts/geometry.py on the drawn rail_clamp);
- the driver's supply tap, which lands at the far end of the clamp's VDD bands.

With every term in, the drawn pad of attempt 3 reads PS 3.953 V and ND 4.130 V at ss_hot. The stack at the 1.218 A peak (17.8 ns), from `make stack` on commit c15b7f3:

| Term at the ND peak, ss_hot | mV |
|---|---|
| VDD bus | 51 |
| driver supply tap | 4 |
| clamp contacts, vias and stripes, VDD and VSS sides | 14 |
| rail_clamp VDS, gate at the rail | 1242 |
| VSS bus | 53 |
| diode_down junction, ideal and high injection | 1165 |
| diode_down junction, flooded base | 214 |
| diode_down R_sp | 1194 |
| pad strap, landing to diode_down | 193 |
| pad | 4130 |

R_sp of diode_down is the largest term that the layout sets, and within it the PAD-side Via1 to Via4 (about 640 mV at the high corner and 105 C) and the drain contacts (about 350 mV). The junction terms rest on an estimate (doc/spreading_resistance.md), and 20 % of their excess moves ND by 78 mV (`make sensitivity`, same commit). The clamp, widened in attempt 2, costs the ramp row about 0.1 uA per mm and buys about 12 mV per 1.4 mm, so it comes last.

## Status

nd_2kv stays in signoff/pending with 4.07 V as drawn and 4.05 V as the best figure. The limit is not eased.
