# Supply monitor: NOK rose microseconds after VDD fell

## Failure
Dips of VDD from 3.6 V to 1.2 V for 2 us, or to 1.8 V for 5 us, left REL high, and on 50 mA the sink reached 122 mA and 79 mA when VDD returned (the CINDR design review, DR16). On the monitor alone, NOK rose at 1.74 V on a falling ramp of 50 mV/us, about 0.3 V below its threshold, and neither a 1 us dip to 1.2 V nor one to 2.0 V with 0.2 us edges raised it (ngspice run of the monitor alone, tt, schematic, outside the project's benches).

## Cause
Node U1 carried the gates of XUV (20/20 um) and XUH (10/20 um), about 600 um2, and once the PMOS diode turned off only the 1/20 um NMOS diode discharged it, at tens of nanoamperes near the trip.

## Fix
XUV and XUH are short devices, so U1 carries little more than the two diodes, and a hold stage follows the comparator. The comparator output discharges a 1.25 pF MIM capacitor at once, and a PMOS stack of 48 um recharges it once VDD is back, so NOK falls only after a hold time.

Two later failures shaped the final version. With a gain of 10 from the stack to the comparator, the falling threshold was 1.96 V at fast, so the 2.0 V dips left REL high there, the loop lost its setting at 2.0 V, and the sink returned to 124 % to 139 % of 50 mA and 149 % to 217 % of 10 mA (dips bench, fast, schematic with the extracted array). The gain is now 5. Then the supplies bench at fast counted five releases instead of four: the logic rail dropped for 2 us with VDD up, the hold capacitor kept its charge with the pull-ups off, and REL rose at a 1.0 V rail, fell for 1.4 us and rose again (supplies bench, fast, schematic with the extracted array). A weak copy of the stack current now empties the hold capacitor whenever the rail is missing and VDD is up.

The thresholds below are taken from the 10 mV/us ramp of the model's monitor deck, the rising one less the hold at that ramp rate. The response is the time from VDD crossing the falling threshold, on a 0.2 us edge from 3.6 V to 1.2 V, to NOK at half the rail. The hold is counted from VDD passing 2.3 V on the return edge. The currents are the monitor's own from VDD and the logic rail together, at the corner's VDD with NOK low, and 0.39 uA to 1.07 uA of each is the comparator's pull-up on the rail.

| Corner | Rising threshold | Falling threshold | Response | Hold | Current |
|---|---|---|---|---|---|
| tt, 3.6 V, 27 C | 2.39 V | 2.26 V | 18 ns | 4.1 us | 1.77 uA |
| slow, 2.7 V, -40 C | 2.44 V | 2.34 V | 29 ns | 7.1 us | 0.61 uA |
| fast, 5.5 V, 85 C | 2.39 V | 2.23 V | 10 ns | 2.6 us | 4.94 uA |

These come from ngspice runs of the monitor alone on the schematic, outside the project's benches.
