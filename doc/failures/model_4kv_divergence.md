# Model: 4 kV PS zap lost its way at the first step

## Failure

The first model had no capacitance in its diodes. At tt the 4 kV PS zap on the model printed a pad
peak of 55 kV at 0.1 fs and a rail of 3.7e9 V, and the pad then sat at 4 kV for the whole 1.5 us.
With uic the PAD node hangs on the inductor and on the diodes alone, so at the first step Newton
settled on a point where the limited exponentials of the diodes carry no current. The 2 kV zap of
the same model ran normally, so nothing but the figure showed it.

## Fix

- esd_diode carries a capacitance cj. The bench gives each diode half of rx_pad's pad capacitance
  at 0 V, read by an AC point on the same deck that gives the diode curve. With it the 4 kV zap at
  tt reads 4.006 V (first model of this note, tt).
- The model bench stops with an error when a zap reads more than 50 V at the pad, so a run that
  diverges gives no figure rather than a wrong one.
