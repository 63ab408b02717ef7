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

## Attempts on the PAD side

Each at ss_hot with every term in, on the extracted leaves. The capacitance is the pad's, from
`signoff sim signoff/rx_pad.toml pad_cap --corner ss_hot` (118.6 fF before attempt 5 is the
redrawn diode_down's figure with the old landing), and rx_core's core_pad_capacitance from
`signoff run signoff/rx_core.toml`.

4. The landing across the gap between the two plate bands, every PAD TopVia1 row, on the diodes of
   attempt 3 (MOS behind R_sp, no clamp metal or tap yet): strap to diode_down 0.0977 ohm at the
   high corner against 0.1245, PS 3.899 V, ND 4.078 V, rx_core 118.15 fF. Not kept at first,
   because on the taller diode_down plate of attempt 5 the same code gave 8.84 fF of outside metal
   against 7.83 fF: with every row the TopMetal1 band reached past the plate over the finger
   Metal1.
5. diode_down's PAD side redrawn, in steps judged in mV at 1.22 A (high corner, 105 C) per fF at
   PAD: Via3 and Via4 in single lines, 243 to 297 cuts a level at no cost; the PAD plate over the
   drain straps end to end (68 mV/fF); straps 0.36 um longer with three Via2 columns (about
   55 mV/fF); the VSS Metal2 and plates pulled back from the PAD side (gives back 1.3 fF for 10 mV);
   and the VSS plates carried further out so that rx_core still lands 11 TopVia1 rows on them.
   PAD-side Via1 to Via4 fall from 0.414 to 0.289 ohm at the high corner (30 %), and the taller
   PAD plate takes two more TopVia1 rows. With the landing as before: PS 3.950 V, ND 3.855 V
   (`make stack`), pad 118.6 fF, rx_core 119.53 fF. Rejected steps: one more Via1 row (19 mV/fF),
   the PAD plate over the VSS Metal1 frame (24 mV/fF, and diode_down_cap past its 45 fF at 1 um).
6. rx_core's landing of attempt 4 with one TopVia1 row spared on diode_down's taller plate: strap
   to diode_up 0.0942 ohm, to diode_down 0.0816 ohm, outside metal 7.53 fF, PS 3.909 V, ND 3.851 V,
   pad 118.31 fF, rx_core 119.15 fF. Taller bridges (6.5 to 8 um) cut both straps by up to 15 mohm
   but added 0.9 to 3.1 fF and were not kept.
7. diode_up's PAD side redrawn as diode_down's: single-line via fields at no cost, the PAD plate
   over the straps end to end and three Via2 columns (70 and 79 mV/fF), the VDD metal pulled back
   2.8 and 3.3 um (gives back 2.2 fF), and a plate 0.16 um past the straps for a sixth TopVia1 row
   (about 125 mV/fF). R_sp 50.1 to 42.6 ohm um at the high corner. rx_core gives each PAD plate the
   TopVia1 rows whose band stays inside it.

The stack of attempt 7 at the 1.218 A peak at ss_hot (`make stack` on commit
c29fd18):

| Term | PS (mV) | ND (mV) |
|---|---|---|
| pad strap | 118 | 126 |
| diode R_sp | 875 | 984 |
| junction, ideal and high injection | 1185 | 1165 |
| junction, flooded base | 189 | 214 |
| buses, tap and clamp metal | 118 | 118 |
| rail_clamp VDS | 1243 | 1243 |
| pad | 3726 | 3849 |

rx_core reads 117.94 fF at ss_hot (`signoff run signoff/rx_core.toml`), below the 118.4 fF of
attempt 3. The straps stay above the plan's 0.1 V: the plates' TopVia1 (4 ohm a cut at the high
corner) and the TopMetal1 along each plate set a floor near 0.05 ohm each, and every taller bridge
tried cost more than a femtofarad.

## Landing interface

The straps start on the landing's TopMetal1, so the bond pad must meet the landing on TopMetal1 as
well as TopMetal2 (the kit's bondpad cell stacked down to TopMetal1). The landing holds 18 TopVia2.
A bond pad on TopMetal2 alone would put them in series with both straps, 0.122 ohm at the high
corner (geometry script, `landing_tv2_ohm_high`), about 0.19 V more on PS and ND at ss_hot. That
case is not simulated.

## Status

nd_2kv is met at every corner in the run named in the README, 3.849 V at ss_hot, and leaves
signoff/pending. PS and ND at ss_hot both hold the plan's 3.9 V target. No limit was eased.
