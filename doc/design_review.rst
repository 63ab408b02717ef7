Design review
=============

The plan was reviewed before any design work, by reading and arithmetic only, against the
specification. Each row below is a fault that held for the plan, with its failing case, its
severity, the fix that the design carries and the run that covers it. Rows R1 to R5 come from a
second reading of the plan and the specification; nothing was simulated for that reading.
Rows DR9 to DR21 come from the review of the first cut, which ran its benches, and from the
review of the revised plan. Rows DR22 to DR30 come from the review of the drawn pad, which probed
its decks node by node, and DR31 to DR34 from the review of the plan for the work after it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - PS zap at ss_cold with the clamp still off: the HBM current rises at 0.27 A/ns into 50 pF,
       so the rail is at 2.6 V after 1.0 ns and 20 V after 3 ns, and the pad passes 4.0 V near
       1.05 ns. A driver judged only on reaching 90 % of VDD 3 ns after a 1 V/ns edge would
       accept an early peak near 7 V.
     - serious
     - The clamp sinks the HBM current from about 1.0 ns at ss_cold and the rail stays under
       2.5 V over the first 20 ns. The last pull-up is sized for the clamp gate, and the
       low-VDD hold of GATE tells a zap from a ramp by its rate.
     - early_peak_v and rail_early_v of hbm_ps and hbm_nd at every corner, against the 4.0 V
       rows; the ramp row at ff_hot for the hold.
   * - DR2
     - PS zap at ff_hot with RC 0.57 us and a first stage tripping at 0.45 of the rail: the
       detector trips near 250 ns while 0.25 A still flows, the driver then regulates the rail
       at TRIG/k and the pad climbs to 4.3 to 4.9 V near 1 us.
     - serious
     - The first stage trips at 0.6 of the rail or higher over 0.7 to 3 V, and RC is at least
       0.6 us at the fast passives corner. The model's trigger will use the same threshold law.
     - late_peak_v of hbm_ps and hbm_nd at every corner; detector tau_us; model_agreement.
       The trip itself is the driver_trip_ratio row of the drawn driver's own configuration
       (benches/driver_trip.sp, every corner, see DR30).
   * - DR3
     - diode_down at 75 um carries 0.45 fF/um of overlap (process specification) plus about
       13 fF of junction, 47 fF against a 45 fF budget, and the PSP cards read the overlap low.
     - serious
     - Diodes are sized with the process figures (0.62 fF/um for the NMOS diode, 0.52 fF/um for
       the PMOS diode). The overlap that the cards miss is added beside each diode as an
       explicit capacitance (see R3).
     - pad_cap and bandwidth at every corner; the extracted overlap against the process
       specification in the note "Extracted diode capacitance against the process specification".
   * - DR4
     - ND zap at ss_hot: at the real 1.22 A peak, R_sp rises 1.35 times from 27 to 105 C and the
       buses 1.27 times, so a 70 um diode_down with a 15 mm clamp reaches about 4.1 V.
     - serious
     - The stack is budgeted on the computed HBM waveform, R_sp and the buses carry temperature
       laws, and the clamp was widened. A justified R_sp above about 55 ohm um at 27 C is a
       recorded conflict, never an eased row.
     - hbm_ps and hbm_nd at ss_hot; the R_sp derivation in the spreading resistance note.
   * - DR5
     - on_time with a 10 ohm source: VDD sits near 0.6 to 0.95 V while the clamp is on, barely
       above the hv threshold at ss_cold, and the release is a loop with four poles. Measuring to
       the last fall below half the peak reports a chattering clamp as a long on-time.
     - serious
     - on_time_ns ends at the first fall of the source current below half its peak within
       3 us, and the bench also prints the number of falls and the lowest rail while on.
     - on_time at every corner and over 20 mismatch samples at tt; clamp_release_stability
       (exactly one fall) at every corner.
   * - DR6
     - ramp bench with the 50 pF decoupling: displacement alone is 6.6 uA on a 10 us ramp.
     - minor
     - The ramp bench carries no decoupling; about 15 pF of the pad's own capacitance gives
       about 2 uA, and the budget is 3 uA against the 5 uA row.
     - ramp at every corner.
   * - DR7
     - 4 kV in PS mode drives the gate-grounded hv NMOS of diode_down toward its 5.3 V
       breakdown, which no model here covers.
     - minor
     - The model bench prints ps_4kv_beyond_breakdown and nd_4kv_beyond_breakdown (1 above
       5.3 V) and a note beside the 4 kV figure whenever the pad passes 5.3 V.
     - the model bench's ps_4kv_v and nd_4kv_v at every corner, stretch rows ps_4kv_model and
       nd_4kv_model. In the CI run of commit 31ecfd0 both flags are 1 at ss_hot (5.568 and 5.872 V)
       and 0 at the other corners (at most 4.565 V).
   * - DR8
     - Magic may extract one PSP instance per clamp finger, so an extracted HBM run could
       take several minutes and break the CI time.
     - minor
     - Clamp fingers are kept wide (20 um), and one extracted hbm_ps at ss_cold will be timed
       as soon as the clamp is drawn.
     - the CI time recorded in the README.
   * - R1
     - The blocks are drawn apart and joined in a schematic, so the pad net (10 fF) and the
       rail buses (0.16 ohm) stay estimates inside rows marked extracted. Buses of 0.26 ohm
       would add about 0.12 V to the ND peak, and no DRC or LVS covers the joins or the distance
       from diode_up's n-well to diode_down's N+ drain.
     - serious
     - One top cell will hold the five blocks, the pad net and the rail buses, with DRC, LVS,
       extraction with bus resistance and the spacing script on it. Only the high-current
       junction branches stay in a wrapper.
     - signoff/rx_core.toml (DRC, LVS, pad capacitance and bandwidth of the extracted core);
       the rule script's guard distance on rx_core and the geometry script's bus values, both
       in make check.
   * - R2
     - At the 2 kV peak a 70 um diode of 14 fingers carries about 174 mA per shared drain,
       above the melting current density of a narrow Metal1 strip, and the stack had no line
       for contacts, vias and finger metal.
     - serious
     - The diode contacts, finger metal and via stack are counted in R_sp from the drawn
       cells, the buses down to the clamp's Metal5 bands come from the drawn mesh, and every
       cut, stripe end and bus segment is checked against a pulsed limit by
       scripts/geometry.py. The clamp's metal below Metal5 is not estimated and is listed.
     - scripts/geometry.py in make check and its tests; hbm_ps and hbm_nd.
   * - R3
     - The PSP cards hold 0.25 to 0.30 fF/um of hv NMOS overlap against 0.45 fF/um in the
       process specification, so a pad widened until cpad_ff reads 119 fF would really be
       129 fF or more.
     - serious
     - The overlap that the cards miss, per micrometre of drawn width, is an explicit
       capacitance beside each diode in rx_pad, so cpad_ff and f3db_ghz include it.
     - pad_cap and bandwidth at every corner.
   * - R4
     - R_sp had one value and a temperature law, so the slow corners used a typical diode
       resistance. Well or substrate resistance 15 % above nominal adds about 0.18 V at ss_hot.
     - serious
     - R_sp has slow and fast process values, selected by the kit's resistor corner (wcs on
       the ss corners, bcs on ff), and the clamp was widened to recover the margin without
       pad capacitance.
     - hbm_ps and hbm_nd at ss_hot.
   * - R5
     - Signed figures pass one-sided rows: a model reading 21 % low passes model_agreement
       (max 10), and diode_up's leakage flows out of the pad (negative) and escapes a signed
       maximum of ipad_na.
     - serious
     - ipad_na is the largest absolute pad current over the sweep, and its measure is tested
       with both signs. ps_error_pct will be the absolute error relative to the transistor
       peak.
     - leakage at every corner and its measure tests; the model bench is not built yet and is
       listed.
   * - DR9
     - One wide ng=1200 clamp instance carries the impact current of every finger through one
       finger's body resistor: 1.30 A at VGS 1.0 V, VDS 3.0 V (ss_cold) against 0.41 A for
       separate fingers, and its gate reads half the drawn capacitance.
     - serious
     - Every wide device is written as drawn, pairs of fingers that share a drain with m for
       the count, and every drawn leaf is simulated from its own extraction.
     - tests/test_clamp_as_drawn.py (fails on an ng above 2 and on the current of a wide
       instance); hbm_ps and hbm_nd at every corner on the extracted leaves.
   * - DR10
     - The rail buses were 0.08 ohm in the schematic against 0.36 ohm for 200 um of 10 um
       TopMetal1, which puts the ND peak at 4.5 V at ss_hot.
     - serious
     - The clamp sits beside the diodes in rx_core and the buses are short stacked TopMetal1
       and TopMetal2 straps. Their resistance is solved on the drawn metal by
       scripts/geometry.py and enters rx_pad through the generated cells/rx_pad_geometry.spice.
     - make check regenerates that include from build/layout/rx_core.gds and fails if it
       differs from the committed one; hbm_ps and hbm_nd at ss_hot.
   * - DR11
     - R_sp counted each shared drain and tap stripe once, about 40 ohm um typical instead of
       the 60 that the drawn terms give.
     - serious
     - R_sp is counted per stripe from the drawn cells: every cut of each net on each level in
       parallel and each finger stripe fed from both ends, at the kit's low, typical and high
       extraction values, with tall rail plates for more rail-side vias.
     - tests/test_geometry.py (known cut arrays, stripes and limits); the spreading resistance
       note; hbm_ps and hbm_nd at ss_hot.
   * - DR12
     - The ramp missed at tt and sf with 1.32 V at -40 C, and the pad leakage at ff and sf with
       1.08 V at 105 C, outside the locked corners.
     - serious
     - The driver's hand-over was mended (GATE bleed, n2 pull-up) and diode_up's gate length is
       0.8 um. Each case is a row of the project's own configuration, and the crossings run
       outside CI writes doc/crossings.md.
     - signoff/rx_pad_crossings.toml (ramp at -40 C and 1.32 V with 20 mismatch samples,
       leakage at 1.08 V); ramp_mismatch in signoff/rx_pad.toml; make crossings.
   * - DR13
     - A flat extraction with one device per finger makes an HBM run of the clamp take about
       22 minutes.
     - minor
     - scripts/merge_fingers.py merges parallel fingers into one kit device with w per finger,
       m, the mean junction geometry, pre_layout=0 and every extracted capacitor; the kit's
       resistors and capacitors pass through.
     - tests/test_merge_fingers.py; the time of one extracted hbm_ps in the README and CI's
       time.
   * - DR14
     - A resistor fitted at 1.22 A understates the diode drop at the 0.3 A of turn-on by about
       0.13 V.
     - minor
     - The junction branch carries the flooded base and high injection, fitted at 0.3 A and
       1.22 A.
     - benches/junction_branch.sp and tests/test_junction_branch.py; hbm_ps at ss_cold and
       ss_hot.
   * - DR15
     - The model's trigger law does not describe the landed driver's release through HOLD.
     - minor
     - The model's trigger (models/esd_trigger.va) turns on below ratio_on of a rail above vtrip,
       holds until TRIG passes a release ratio that rises as the rail collapses, and lets go
       through the HOLD path once GATE falls below vhold. The release law is fitted at each
       corner on steps through 4 and 20 ohm; the on-time bench's 10 ohm is not among them.
     - model_release_agreement at ss_cold and ff_hot (the model's on-time against the
       transistors', at most 20 %). In the CI run of commit 31ecfd0: 2.644 % at ss_cold (1872
       against 1923 ns) and 6.579 % at ff_hot (1214 against 1299 ns).
   * - DR16
     - Plain ng=1 with m gives every diode finger its own drain, 28 fF more at the pad.
     - serious
     - The diodes are drawn as seven pairs that share a drain, and the extraction carries the
       drawn junction areas.
     - pad_cap at every corner on the extracted leaves; diode_up_cap and diode_down_cap in the
       diodes' own configurations.
   * - DR17
     - With the clamp as drawn, GATE rides the gate divider on a slow ramp and the hand-over
       through the clamp's gate-drain capacitance makes most of the ramp peak.
     - serious
     - A 10 kohm rppd bleeds GATE to VSS at any rail voltage, and a 100 kohm rppd keeps n2 on
       the rail so that the output stage holds GATE down from the start of a ramp.
     - ramp and ramp_mismatch at every corner and the cold 1.32 V crossing on the extracted
       32 mm clamp; clamp_on_time at ss_cold.
   * - DR18
     - The junction line left out the flooded base and its rise with temperature.
     - serious
     - The branch carries a high-injection knee and a flooded-base term. Their size is an
       estimate set to the 1.37 and 1.38 V of this row at 1.22 A and 105 C, not a fit to any
       measurement (see DR24).
     - benches/junction_branch.sp and tests/test_junction_branch.py, which hold the law's
       slope and its temperature trend; make sensitivity.
   * - DR19
     - The diodes' via stack was in no line of the stack.
     - serious
     - Contacts, finger metal and the via stack up to Metal5 are in R_sp from the drawn cells,
       and every cut and stripe is checked against its pulsed limit.
     - scripts/geometry.py in make check and its tests; the current density note.
   * - DR20
     - rx_pad added drain metal that the leaves' extraction already holds, and rx_core's own
       figure lacked the overlap adders.
     - serious
     - rx_pad adds only the PAD metal outside the leaves (cpad_outside from the geometry
       script), and rx_core's benches carry the same pad_overlap subcircuit.
     - scripts/pad_cap_agreement.py in make check (rx_core against the leaves plus the outside
       figure, within 5 %) and its tests.
   * - DR21
     - Extraction sets pre_layout=0, which drops the PSP overlap, and the bus limit was set on
       the typical sheet at 27 C.
     - minor
     - The adder is the specified overlap less the PSP figure at pre_layout=0 less Magic's PAD
       to gate coupling, written by scripts/overlap_adder.py from the drawn diodes. The buses
       carry low, typical and high values and the metal's temperature coefficient.
     - overlap_basis_up and overlap_basis_down rows; make check regenerates pad_overlap and
       rx_pad_geometry and compares them; the overlap note.
   * - DR22
     - Each diode's MOS sat on the pad plate, outside R_sp, so at the ND peak 48 mA of
       diode_down's channel current bypassed the contacts and vias that the drawn drain has.
     - serious
     - The MOS drain and the junction branch share one node behind R_sp in rx_pad.
     - hbm_ps and hbm_nd at every corner; with only this change ND at ss_hot read 4.120 V
       against 4.07 V (signoff sim on commit 3d79125).
   * - DR23
     - The largest term of the ND stack, diode_down's PAD-side Via1 to Via4, was never changed,
       and the strap from the landing took 193 mV.
     - serious
     - diode_down's PAD side redrawn: Via3 and Via4 in single columns, the PAD plate over the
       drain straps end to end with three Via2 columns, and a taller plate that takes two more
       TopVia1 rows. PAD-side Via1 to Via4 fall 30 %, the strap to 130 mV, for 1.3 fF.
     - hbm_ps, hbm_nd and pad_cap at every corner on the redrawn diodes; the attempts in the
       ND stack note.
   * - DR24
     - The junction's high-current excess was set to the plan's 1.37 and 1.38 V, a test pinned
       those numbers, and the note called them fitted.
     - serious
     - The note calls the excess an estimate and says what it rests on. The test holds the
       law's slope above the knee and its temperature trend. junction_excess scales the excess
       for a sensitivity run, recorded only.
     - tests/test_junction_branch.py; make sensitivity (PS and ND at ss_hot move 67 and 78 mV
       for 20 %), recorded in the spreading resistance note.
   * - DR25
     - The clamp's own contacts, vias and stripes and the driver's supply tap were in no line
       of the stack.
     - minor
     - The geometry script counts the clamp's cuts and stripes and the tap's drop on the bus
       mesh, and rx_pad carries them through cells/rail_path.spice (about 18 mV at the ss_hot
       peak).
     - tests/test_geometry.py; make stack, which prints every term at the peak.
   * - DR26
     - 1.26 uA of the ramp at ff_hot charges 9.6 pF of the clamp's own VDD-to-VSS metal, which
       costs about 12 mm of clamp width.
     - moderate
     - No change. The stack closes without a wider clamp, so the metal, which also slows the
       rail before turn-on, stays as drawn.
     - ramp at ff_hot over mismatch and ramp_slow_passives over mismatch in CI.
   * - DR27
     - The model's clamp fit ended at beta = 10.0, its start. A rerun from eight random starts
       found the same point, so the fit was unique, but the bench could not tell that from a
       parameter the data never moved; the same check found diode_up's ideality on its bound.
     - moderate
     - The clamp law is written in beta and gsat, each set by one end of the curve, the diodes
       are fitted over the ESD range with n and ikf held, and every fit fails when a parameter
       ends at its start or a bound.
     - tests/test_model_fit.py; the model bench at every corner; the model fit note.
   * - DR28
     - With no series resistor and no secondary clamp the pad reaches 4.0 V in a fast
       discharge at about 4.7 A at tt and 2.0 A at ss_hot.
     - serious
     - No change to the pad, which the specification keeps free of a series resistor. The very
       fast TLP figure is later work.
     - Not covered yet: vftlp stands in signoff/pending.
   * - DR29
     - A pin-to-pin zap on two pads crosses two diodes and the clamp.
     - serious
     - The pair's rows hold each pad against each rail to 4.0 V. The pair is later work.
     - Not covered yet: rx_pair stands in signoff/pending.
   * - DR30
     - The driver's first-stage trip came from a DC sweep outside CI, because the ramp hold
       keeps n1 low at any held rail.
     - minor
     - benches/driver_trip.sp sets the drawn driver on as a zap does, holds the rail at seven
       levels from 0.7 to 3 V and ramps TRIG over 10 us.
     - driver_trip_ratio (at least 0.6) at every corner in signoff/clamp_driver.toml; lowest
       0.619 at ss_cold near 1.75 V, where the driver stays off at 0.7 V.
   * - DR31
     - Doubling every PAD-side via level would cost about 5 fF against 2.7 fF of margin.
     - serious
     - The cuts grew only as far as needed, in order of millivolts per femtofarad, each step
       extracted.
     - pad_cap at every corner; the steps in the ND stack note.
   * - DR32
     - A very fast TLP window from 1 ns misses the peak before the clamp turns on.
     - serious
     - The tlp and vftlp benches are later work and must read the pad maximum from t = 0.
     - Not covered yet: tlp and vftlp stand in signoff/pending.
   * - DR33
     - Clamp width was priced at ff_hot, but ff_hot with slow passives reads more ramp current.
     - serious
     - That crossing is a corner of signoff/rx_pad_crossings.toml with a ramp row over 20
       samples. The clamp was not widened.
     - ramp_slow_passives and ramp_slow_passives_mismatch in CI.
   * - DR34
     - TLP curves would run past the drawn metal's pulsed limits.
     - moderate
     - The geometry script checks every cut and stripe at the 2 kV peak; the per-pulse limits
       come with the TLP benches, later work.
     - Not covered yet: tlp stands in signoff/pending.
   * - DR35
     - Every corner takes wiring capacitance from Magic's typical extraction. The
       maximum-capacitance style puts the pad above 120 fF at ss_hot and ss_cold.
     - moderate
     - None. The row is met on the project's extraction, as the datasheet states.
     - pad_cap at every corner.
