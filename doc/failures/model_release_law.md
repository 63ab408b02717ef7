# Model: release of the trigger law against the transistors

## Failure

The first trigger law used one threshold for turning on and for holding: on while TRIG was below
ratio(rail) times the rail, with the state held through a product of smooth steps. On the on-time
bench at ff_hot the model let go at 1682 ns against the transistors' 1299 ns (29 %), and with the
hold taken on GATE instead of the rail at 1616 ns. The trace showed a crawl, not a release. As the
state fell the rail rose, which raised the threshold and turned the clamp on again, so the model
regulated the rail for 600 ns. The product of steps also leaked. With GATE 19 mV above vhold at
ss_cold the state decayed with a time constant of about 1.3 us and the model let go at 1089 ns
against 1923 ns.

The law itself was then fitted on the wrong event. It took TRIG/rail where GATE had fallen to
half the rail, which on the transistors comes 100 to 200 ns after the supply current halves
(near threshold a few tens of mV of gate halve the clamp current). The rail at that point had
already risen from 0.69 to 0.74 V at ff_hot. Model and transistors then differed by 23 % at
ss_cold, with the collapsed rails equal (0.801 against 0.800 V).

## Fix

- The driver turns the clamp on below ratio_on of the rail and holds it on through a bistable
  state. The release threshold drops as the state falls (latch), as the driver's keeper and
  latch do, and the HOLD path releases once GATE falls below vhold.
- The release law is fitted on the collapsed rail, read before the rail jumps back, against
  the model detector's TRIG at the moment the rail has risen halfway back to the supply, which
  is when the supply current halves as the on-time bench counts it.

After the fix the model lets go at 1872 ns against 1923 ns at ss_cold and at 1214 ns against
1299 ns at ff_hot (model bench, `signoff sim signoff/rx_pad.toml model` at each corner on the
committed sources).
