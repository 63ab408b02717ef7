# Model: fitted parameters at their start or at a bound

## Failure

The clamp fit at ss_cold returned beta = 10.0045 from a start of 10, with theta beside it in
beta Vov^2 / (1 + theta Vov). The two are correlated (0.906 at the solution), because theta acts
on the whole curve from a few tens of millivolts of overdrive up. We reran that fit from eight
random starts (beta 1 to 100, theta 0.1 to 5) on the bench's ss_cold grid and every run ended at
the same point, so the fit was unique and the value near 10 was a coincidence. The bench could not
tell such a coincidence from a parameter that the data never moved.

The same check on the old diode fit found a real failure. diode_up's ideality ended on its lower
bound of 0.9 at tt and ss_cold, with an rms error of 15 to 19 mV. The curve from 1 nA to 3 A has a
bump near 1 mA (a local ideality of about 8) where the MOS drain's own junction, behind the kit's
bulk network, hands the current over to the high-current branch. One junction, one flooded base
and R_sp in series cannot follow it, and n went to its bound to make up for it.

## Fix

- A fitted parameter that ends within 1e-4 of its range of its start or of a bound fails the fit,
  and the model bench exits naming the parameter. Both bisections (vtrip and the driver delay)
  fail when the answer lies in the first or last step of their range, and the trip law fails
  when its ratio at 1.2 V lies outside 0 to 1.
- The clamp's saturated current is written beta Vov^2 / (1 + beta Vov / gsat). beta is the square
  law at low overdrive and gsat the transconductance at high overdrive, each set by its own end
  of the grid. The curve is the same one as before, with beta and gsat correlated by 0.46 to 0.48
  in magnitude. The fit starts from beta = gsat = 1 A/V^2 and A/V, on a log scale, and the bench
  prints the worst correlation of the clamp's parameters (vth with beta, 0.91 to 0.92).
- The diodes are fitted from 20 mA to 3 A, the range that the zaps reach. There the junction and
  the flooded base add to one log slope, so n is held at 1 (the ideal junction of the high-current
  branch) and nhi takes the rest. The knee ikf lies below that range and is held at 1 mA, near
  the base knees of cells/rx_pad.spice (1.03 and 0.40 mA). is, nhi and rsp are fitted.

The diode rms error fell to 0.20 to 0.66 mV across the four corners, and the model's 2 kV PS peak
stayed within 0.4 % of the transistors (`signoff sim signoff/rx_pad.toml model --corner CORNER` at
tt, ss_cold, ss_hot and ff_hot on the committed sources). Below 20 mA the fitted diode now reads
high, because it leaves out the MOS drain's junction. On the old bench's sweeps from 1 nA its
largest error is 160 to 320 mV (per diode and corner). No record of the model reaches that range.
