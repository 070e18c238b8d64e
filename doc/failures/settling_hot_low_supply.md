# Settling: 2.7 V and 85 C with the cathode at the compliance edge

## Failure
With the cathode settling at 0.40 V, the 50 mA step on 10 nH took 2.39 us at ss, 2.7 V and 85 C and 2.35 us at tt, 2.7 V and 85 C, against 2 us. At ss, 2.7 V and 85 C the 10 mA steps took 1.88 us to 2.07 us at every cathode level (settling bench with its low cathode at 0.40 V, schematic with the extracted array, design of commit ccf1175, run outside the benches). The locked corners pair 2.7 V with -40 C only, so no CI run met this case.

## Cause
At 0.4 V the array is in triode, and at 85 C its mobility is lowest, so the regulation loop's crossover falls furthest. The upward slew help stops at 30 % error and the rest of the step is linear settling on that slow pole. At ss, 2.7 V and 85 C the 50 mA sink reached 70 % of its setting 0.75 us after enable and 95 % only 2.39 us after it, with no ringing. On 10 mA the gate's rise from 0 V to the array's threshold on the help alone took most of the first microsecond.

## Fix
B was raised to 4 on the 50 mA range and to 5.5 on the 10 mA range. To pay for it, the upward help's 30 % threshold is compared at the input's own scale (one unit of I1 against three units of Ib) rather than after the gain-B mirror, which takes 60 uA less on the 50 mA range at balance. The worst step at the twelve crossings of 2.7 V and 5.5 V, -40 C and 85 C with tt, ss and ff devices is then 1.96 us, at ss, 5.5 V and -40 C (settling bench, schematic with the extracted array, CI run of commit 19105d3).

## Attempts that failed
Each was run with the settling bench at 0.40 V, schematic with the extracted array, outside the benches.

| Change | Worst at 2.7 V, 85 C | Other crossing |
|---|---|---|
| Upward help threshold at 15 % after the gain-B mirror | 2.08 us (ss) | 2.38 us and 13.1 % overshoot at the slow corner, 10 mA to 0.40 V on 1 uH |
| The same with the help's gain cut from 3 to 2 | 2.23 us (ss) | 1.71 us at the slow corner |
| Threshold at 15 % at the input's scale, B = 4 on both ranges | 1.88 us (ss) | 2.73 us and 13.7 % overshoot at ss, 5.5 V, -40 C; at ff, 5.5 V, -40 C a 10 mA step did not settle within its pulse |
| Threshold at 30 % at the input's scale, B = 4 on both ranges | 2.40 us (ss, 10 mA) | 2.05 us at the slow corner, 10 mA |
| B = 6 on 10 mA, help gain 12 on 10 mA | 1.87 us (ss) | 2.04 us and 10.6 % overshoot at ss, 5.5 V, -40 C |
| The same with the downward help starting at 6 % instead of 10 % | 1.87 us (ss) | 2.50 us at ss, 5.5 V, -40 C |
| B = 5 on 10 mA | 2.03 us (ss, 10 mA) | 1.71 us at ss, 5.5 V, -40 C |

The two ends pull apart on the 10 mA step to a 0.40 V cathode. At 2.7 V and 85 C it needs loop gain. At 5.5 V and -40 C the cathode idles at 5.4 V, and while it falls the gate sits on the array's gate-to-drain capacitance at 55 % to 80 % of the setting. When the cathode lands, the gate drive that held that plateau lifts the current past the setting, by more the higher B is, and in triode the excess decays slowly. B = 5.5 sits between the two.
