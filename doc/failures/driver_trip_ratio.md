# Clamp driver: trip ratio against speed at the collapsed rail

## Failure

The first stage must trip at 0.6 of the rail or higher from 0.7 to 3 V at every corner, and the
clamp must still let go once within the 3 us window of the on-time bench. The two pull against
each other at ss_cold. There the rail sits near 0.8 V while the clamp is on, close to the hv
thresholds, so every device in the trip stage runs in weak inversion and a static trip point
says little about when n1 actually falls.

The first cut had 120 um of pull-up (xp1) against two 3/4 um pull-downs in series. By a DC sweep
of the stage alone (TRIG where n1 crosses half the rail) it tripped at 0.558 of the rail at
ss_cold near 1.2 V and at 0.616 at tt near 1 V. On the on-time bench at ss_cold n1 only began to
fall once TRIG reached about 0.8 of the rail, and the clamp let go at 2802 ns.

## Attempts

- A weaker pull-down (80 um of pull-up against three 0.5/6 um devices in series) met 0.6 by the
  DC sweep but never let the clamp go within 3 us at ss_cold (on_time). At a 0.8 V rail and
  -40 C that pull-down carries pA to nA near the trip, less than the coupling from TRIG through
  xp1, so n1 cannot follow TRIG. The same happened with the middle stage skewed hard toward its
  pull-down.
- Widening xp1 to 200 um raised the DC trip at ss_cold by less than 0.01 and slowed the release
  (2634 ns against 2537 ns with otherwise equal devices, on_time at ss_cold), because its gate
  overlap couples the rising TRIG onto n1.
- Widening xp2 from 10 um to 20 um shortened the on-time at ss_cold to 2412 ns but raised
  idd_peak_ua on the ramp bench at ss_cold from 4.48 to 4.62, so it was not kept.
- A keeper of 0.5/2 um or 0.5/4 um added to the first cut, with nothing else changed, lifted the
  trip well above 0.6 but lengthened the on-time at ss_cold to 2942 ns and 2850 ns.

## Fix

A small PMOS keeper (xkeep, 1.5/2 um) from VDD to n1 is gated by n2. It has the full rail on its
gate until the release starts, so it sets the trip from 0.7 to about 2 V, where xp1 at ss_cold
runs below its threshold. Above 2 V xp1 takes over. When n2 rises the keeper turns off while
xlatch turns on, which gives the stage a set rising and falling threshold. The pull-down stack
was made about four times stronger (two 4/1 um devices) to win back speed at the collapsed rail.
The table gives the DC sweep of the trip stage alone, with n2 held at VSS.

| Corner | Lowest DC trip, 0.7 to 3 V | At rail |
|---|---|---|
| tt | 0.645 | 1.5 V |
| ss_cold | 0.615 | 1.75 V |
| ss_hot | 0.664 | 1.32 V |
| ff_hot | 0.700 | 1.1 V |

The trip at 0.7 to 0.8 V now lies at 0.74 to 0.85 of the rail. The on-time bench gives exactly
one crossing at every corner, and 2485 ns at ss_cold (on_time). The ramp and detector figures do
not move (idd_peak_ua 4.48 at ss_cold and 3.86 at ff_hot on the ramp bench, tau_us 0.62 to 0.91
on the detector bench).

## Bench of the whole driver

The DC sweep above holds n2 at VSS, because in the whole driver the ramp hold keeps n1 low at any
held rail. benches/driver_trip.sp therefore sets the drawn driver on as a zap does (the rail steps
up in 5 ns with TRIG low), holds the rail, and ramps TRIG to the rail over 10 us. scripts/driver_trip.py
reads the TRIG ratio where n1 falls through half the rail, at seven rails from 0.7 to 3 V, and
the driver_trip_ratio row of signoff/clamp_driver.toml holds the lowest at 0.6 or more. These are
the figures of `signoff sim signoff/clamp_driver.toml driver_trip` at each corner on commit c15b7f3.

| Corner | Lowest trip ratio | At rail | Rails where the driver turns on |
|---|---|---|---|
| tt | 0.656 | 1.3 V | 7 of 7 |
| ss_cold | 0.619 | 1.75 V | 6 of 7 |
| ss_hot | 0.672 | 1.3 V | 7 of 7 |
| ff_hot | 0.707 | 1.3 V | 7 of 7 |

At ss_cold and a 0.7 V rail the driver never turns on: GATE rises to 18 mV and falls back, HOLD
follows the rail, and xhold pulls n1 down before TRIG moves. Every hv device there is below its
threshold, so the clamp conducts nothing at that rail whatever n1 does, and no late peak can
come from it. The bench prints that level as off and judges the trip at the other six.

## Still open

The margin over 0.6 is smallest at ss_cold near 1.75 V (0.615). A stronger keeper raises it but
delays the release at the collapsed rail, and the on-time at ss_cold still ends about 0.5 us
before the 3 us window. Most of that time is TRIG approaching the 0.8 V rail, and about 0.3 us
is xp2 charging the output stage gates.
