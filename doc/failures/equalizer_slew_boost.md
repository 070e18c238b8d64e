# Equalizer: a strong slew boost overshot a bouncing cathode

## Failure
With the slew boost at a gain of 4 (16 uA at full imbalance), the 10 mA step to a 0.41 V cathode on 1 uH settled in 1.96 us at the slow corner, against 1.90 us with no boost, and overshot by 14.0 % against 10.5 % (pulse 2 of the settling bench, slow, schematic with the extracted array, run outside the benches). A first boost, one device with its gate on the unclamped fold node, gave 3.02 us and 22.3 % on the same step (settling bench, slow, schematic with the extracted array).

## Cause
On 1 uH the cathode falls past its target to 0.33 V and comes back within 50 ns. The boost pulled SD down with the cathode and could not lift it again as fast, so for about 100 ns the sense unit had less drain voltage than the array and reported low. The amplifier raised G by 15 mV in that time, and at a 0.41 V cathode the array is in triode, where that is most of a 10 % overshoot that the amplifier then removes only slowly.

## Fix
The boost gain is 1 (4 uA), with a diode on each fold node so that the fold node never flies up and the boost stops as soon as the imbalance ends. The same step settles in 1.88 us at slow with an 11.3 % overshoot, and the 10 mA step to 0.41 V on 10 nH at the fast corner in 1.67 us against 1.96 us before the change (settling bench, slow and fast, schematic with the extracted array, runs outside the benches).
