# Pull-down: the standby gate level undershot or slowed the turn-off

## Failure
Three first cuts of the standby clamp failed on the turn-off at the falling enable edge (pull-down with the extracted array, G released from 2.5 V with 10 pF of extra gate load, tt, slow and fast, schematic, run outside the benches).

1. With the switch XSW between XGD's source and ground, the array took 0.47 us at tt to fall below 0.1 mA after REL fell, against 0.22 us for the old clamp.
2. With 2 uA through a 275 kOhm offset resistor and XSW moved to XGD's drain, the array was off within 0.23 us, but G fell to 0.04 V at tt (target 0.25 V) and was still near 0.1 V 1.5 us later.
3. A 3.2 pF capacitor from H to G, added to make H follow G, slowed the turn-off to 0.39 us to 0.78 us.

## Cause
On the source side, the step of XGD's source from about 1.8 V to ground coupled H down by 1 V through XGD's gate capacitance, and XGD then conducted like a diode well below G. On the drain side, the step of XGD's drain couples H up instead, and with 275 kOhm on about 1 pF H needed 0.3 us to come back to 0.55 V above G. G overshot the level meanwhile and could only climb back on the few microamperes of the standby current. The capacitor held H near G at first, before the offset current had charged it, so XGD turned off the gate as a plain diode.

## Fix
XSW switches XGD's drain, and the offset is 8 uA through 68 kOhm, so H settles within about 70 ns and the standby current lifts G back four times faster. The array is below 0.1 mA 0.22 us (tt), 0.28 us (slow) and 0.23 us (fast) after REL falls, and G settles at 0.29 V, 0.38 V and 0.22 V with no undershoot (same study).
