# Model: clamp law near threshold

## Failure

The clamp law was first fitted on a grid with 0.25 V gate steps, with the error relative down to
1 % of the largest current (about 0.18 A at ss_cold). Near threshold, where the on-time bench's
rail settles with 40 mA in the clamp, the fitted law carried 1.5 to 2 times the transistor
current, so the model's collapsed rail read 0.778 V against the transistors' 0.800 V at ss_cold.
The release law is steep there: 20 mV of rail move the release by about 200 ns.

## Fix

The grid is 0.05 V in gate and drain. The error is relative down to 0.01 % of the largest current,
and points where the gate is more than 0.3 V from the drain count 0.3 as much, because the driver
holds GATE at the rail whenever the clamp is on. On the ss_cold grid of the model bench the law
now lies within 5.1 % of the transistors at 0.75 to 0.85 V, and within 11.4 % along gate equals
drain from 0.75 to 3 V (the largest error at 1.0 V). It is 3.5 % low at a gate of 1 V with 3 V on
the drain and 8.5 % low at 2 V on the gate with 1 V on the drain. The model's collapsed rail reads
0.801 V against the transistors' 0.800 V.
