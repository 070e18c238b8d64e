# Equalizer: the slew boost lengthens the 10 mA step on 1 uH

## Failure
With the slew boost the 10 mA step to a 0.41 V cathode on 1 uH settles later than without it. At a boost gain of 4 (16 uA at full imbalance) it took 1.96 us at the slow corner against 1.90 us, with a 14.0 % overshoot against 10.5 % (pulse 2 of the settling bench, slow, schematic with the extracted array, with the standby gate level of commit 6db4085, run outside the benches). A first boost, one device with its gate on the unclamped fold node, gave 3.02 us and 22.3 % on the same step (same bench and corner). At the gain of 1 that is committed, with the old pull-down, the step takes 1.73 us at tt and 1.96 us at slow and is the slowest step at both corners (settling bench, tt and slow, schematic with the extracted array, commit b0c2bd6). Without the boost the slowest step takes 1.58 us at tt (settling bench, tt, schematic with the extracted array, commit e7729d8) and this one 1.90 us at slow (same bench, slow, the blocks of commit e7729d8, run outside the benches).

## Cause
On 1 uH the cathode falls past its target to about 0.33 V and comes back within 50 ns. The boost pulls SD down with the cathode, and SD then rises more slowly than the cathode, so for about 100 ns the sense unit has less drain voltage than the array and reports low. The amplifier raises G by about 15 mV in that time. With the cathode at 0.41 V the array is in triode, where that is a 10 % overshoot, and the amplifier removes it only slowly, so the step stays outside 5 % for several hundred nanoseconds more. Whether the peak stays under 105 % decides between about 1.1 us and 1.7 us at tt (the same step with the standby gate level and a gain of 4 settled in 1.12 us, peak 104.9 %).

## Fix
Not found yet. The gain was cut from 4 to 1, and a diode on each fold node keeps the fold node from flying up, so the boost stops as soon as the imbalance ends. The boost still does what it was added for at the fast corner: the 10 mA step from a 5.4 V idle cathode to 0.41 V on 10 nH settles in 1.78 us against 1.96 us, with SD within 0.1 V of K all the way down (settling bench, fast, schematic with the extracted array, commit b0c2bd6). An upward boost that lifts SD as fast as the cathode rebounds is the next thing to try.
