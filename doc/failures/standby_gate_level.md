# Pull-down: a standby gate level below threshold broke the off rows

## Failure
A clamp that held G below the array's threshold while REL was low (design of commit 6db4085) failed two off rows: supplies_off read 1.73 uA at fast and 1.94 uA at slow, and fault_off 1.15 uA at fast, against 1 uA (supplies and fault benches, schematic with the extracted array). The old clamp gives 0.58 uA, 0.33 uA and 0.64 uA there. The other rows held: powerup_off 0.27 uA (fast) and 0.25 uA (slow), sleep_off 0.23 uA to 0.41 uA, standby 141 uA to 154 uA and quiescent 340.9 uA (same runs).

Three earlier cuts of the same clamp failed on the turn-off instead (pull-down with the extracted array, G released from 2.5 V, tt, slow and fast, schematic, runs outside the benches). With its switch between XGD's source and ground the array took 0.47 us at tt to fall below 0.1 mA, against 0.22 us for the old clamp. With the switch on the drain and 2 uA through 275 kOhm, G fell to 0.04 V against a 0.25 V target and was still near 0.1 V 1.5 us later. A 3.2 pF capacitor from H to G slowed the turn-off to 0.39 us to 0.78 us.

## Cause
The clamp was XGD, eight of the array's own units with the gate (H) 0.55 V above G through 68 kOhm and 8 uA, behind a switch XSW on CG. G settled where eight units carry the standby current of about 9 uA with 0.55 V less of gate: 0.29 V (tt), 0.38 V (slow) and 0.22 V (fast) with the pull-down alone, where the array conducts 20 nA, 3 nA and 0.15 uA. That hold is a diode in weak inversion, about 5 kOhm, so G moves whenever the amplifier's idle current changes. When the logic rail came up past 1 V with VDD present, the range line switched the amplifier's standby currents, the amplifier took about 7 uA more from G, and G fell by 70 mV in about 0.6 us. The array's gate-to-drain capacitance (wiring and overlap, near 18 pF) turned that into 2 uA of pin current for half a microsecond, which the 0.4 us mean counts although the array itself carried 0.09 uA. After a latched fault, G fell from VDD onto the same diode, whose last 0.1 V takes microseconds, and the pin current 2 us after the latch was 1.15 uA.

In the earlier cuts, on the source side the step of XGD's source coupled H down by 1 V, on the drain side the step of XGD's drain coupled H up, and the capacitor held H at G before the offset current had charged it.

## Fix
None yet. The old clamp is kept, so G waits at 0 V. Raising the standby current to 24 uA (23 kOhm) made G sit higher (0.32 V at fast) and gave 2.89 uA, so a stiffer hold needs an amplifier around XGD, not more current. The turn-off itself met its target with the switch on XGD's drain and 8 uA through 68 kOhm: the array was below 0.1 mA 0.22 us (tt), 0.28 us (slow) and 0.23 us (fast) after REL fell, and the path sank 1.4 mA to 1.8 mA at G = 2 V and 2.3 mA to 3.1 mA at G = 3 V.
