# Supply monitor: NOK rose microseconds after VDD fell

## Failure
Dips of VDD from 3.6 V to 1.2 V for 2 us, or to 1.8 V for 5 us, left REL high, and on 50 mA the sink reached 122 mA and 79 mA when VDD returned (the CINDR design review, DR16). On the monitor alone, NOK rose at 1.74 V on a falling ramp of 50 mV/us, about 0.3 V below its threshold, and neither a 1 us dip to 1.2 V nor one to 2.0 V with 0.2 us edges raised it (ngspice run of the monitor alone, tt, schematic, outside the project's benches).

## Cause
Node U1 carried the gates of XUV (20/20 um) and XUH (10/20 um), about 600 um2, and once the PMOS diode turned off only the 1/20 um NMOS diode discharged it, at tens of nanoamperes near the trip.

## Fix
XUV and XUH are short devices, so U1 carries little more than the two diodes, and a hold stage follows the comparator. The comparator output discharges a 1.25 pF MIM capacitor at once, and a PMOS stack of 48 um recharges it once VDD is back, so NOK falls only after a hold time. On the monitor alone, with 0.2 us edges, NOK rises 45 ns (fast) to 65 ns (slow) after VDD crosses the falling threshold, and the hold lasts 2.6 us at fast, 4.1 us at tt and 7.0 us at slow (ngspice runs of the monitor alone, schematic, outside the project's benches).

A first version kept a gain of 10 from the stack to the comparator, with a falling threshold of 1.96 V at fast. The 2.0 V dips then left REL high at fast, the loop lost its setting at 2.0 V, and the sink returned to 124 % to 139 % of 50 mA and 149 % to 217 % of 10 mA (dips bench, fast, schematic with the extracted array). The gain is now 5, which puts the thresholds at the values below. The rising threshold is taken from the 10 mV/us ramp of the model's monitor deck less the hold at that ramp rate.

| Corner | Rising threshold | Falling threshold | Hold | Monitor current, VDD and logic rail |
|---|---|---|---|---|
| tt, 3.6 V, 27 C | 2.39 V | 2.26 V | 4.1 us | 1.6 uA |
| slow, 2.7 V, -40 C | 2.44 V | 2.34 V | 7.0 us | 0.6 uA |
| fast, 5.5 V, 85 C | 2.39 V | 2.23 V | 2.6 us | 4.4 uA |

The currents are the monitor's own at the corner's VDD with NOK low, of which 0.4 uA to 1.1 uA is the comparator's pull-up on the logic rail (ngspice runs of the monitor alone, schematic, outside the project's benches).
