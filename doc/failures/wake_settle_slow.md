# Wake-up: the 10 mA enable after a long standby settled just past 2 us at slow

## Failure
The standby bench's 10 mA wake-up (IREF applied 10 us before EN rises, cathode at 1.0 V, 1 uH) settled within 5 % after 2.092 us at the slow corner, against a 2 us limit, and after 2.130 us once the recovery changes to the amplifier were merged (standby bench, slow, schematic with the extracted array). The 50 mA wake-up took 0.5 us, and both wake-ups took about 1 us at tt and fast.

## Cause
The sink reached 10.6 mA 1 us after the enable edge, then dipped to 9.2 mA while the gate fell by about 22 mV, and climbed back over another microsecond. The gate pull-down's return mirror was the cause. While the clamp holds G, Rpd carries no current, so the foot copy is off and the return mirror's gate node P (about 20 pF of weak-inversion PMOS) drifts up. After the release the foot copy, carrying only the 6 uA that Rpd draws at the working gate, had to pull P down by 0.4 V, which took 1.4 us at slow. Until then Rpd's current was not returned, and the amplifier had to supply it from an error of several percent. The settling bench hides this, because its enable pulses are only 2 us apart and P has no time to drift.

## Fix
A 1 uA output of the reference mirror sinks current from P through a switch that conducts while the clamp gate is high, so P stays within about 70 mV of its working level in standby. The current comes from IREF, so it is gone in sleep. The 10 mA wake-up then settled in 1.43 us at slow and 1.05 us at fast, with sleep at 2.2 uA and 8.7 uA (standby bench, schematic with the extracted array).
