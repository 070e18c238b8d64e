# Supply ramps: stalled and aborted transients

## Failure
The supplies bench first ramped VDD from 0 V, dropped it and ramped it again, then ramped the logic rail twice, all in one run. At tt it never finished: the simulated time stopped at 13.5 us, the clock edge after the first ramp, with ngspice accepting points at that one instant until the run was killed (supplies bench, tt, schematic). Changing the maximum step, the integration method, the bridges' thresholds and delays, or filtering the bridge inputs moved the stop but never removed it. After the current tolerance was raised, the same deck ran to 21.86 us and aborted with "Timestep too small" on VDD, as VDD reached 0 V the second time.

## Cause
The first stop needed the event-driven bridges: the same deck without them ran through, and with only the clock bridge it ran through, while two or more bridge ports, even one on a fixed 0 V input, stopped it at a fast logic edge. Raising ngspice's absolute current tolerance from 1 pA to 1 nA removed it, as it removed the stalls of the drawn array's extraction, where nanoampere probe currents could not be settled at clock edges. The later abort came from VDD returning to 0 V while inner nodes were still charged: a ramp down to 0.2 V instead of 0 V ran through, and a slower ramp down to 0 V did not.

## Fix
The configuration runs ngspice with abstol at 1 nA, a thousand times below the 1 uA off-current limits. VDD now rises once per run: the supplies bench powers up with EN high and then ramps the logic rail, and the power-up bench ramps VDD with EN low. Both ran to the end at tt (supplies 0.33 uA off, power-up 0.30 uA off, schematic with the extracted array).

Two more stalls were found later. signoff runs ngspice with its HSPICE compatibility set, and under it a behavioural source that multiplied two node voltages stalled the power-up deck, which ran in 25 s without that setting; the benches now switch the rail onto each logic pin instead. In the settling bench, a switch that shorts part of the LED wiring stalled the run at fast when it opened on the wiring's leftover current, and at tt when it closed while the LED supply moved, so it now closes once, 0.5 us after the last 1 uH pulse, before the supply moves.

