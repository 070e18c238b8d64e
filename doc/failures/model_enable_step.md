# Real-number model: enable step too slow

## Failure
The first model settled to the right current but rose far more slowly than the transistors after an enable edge. On the function bench's stimulus at tt, the transistors reached about 46 mA on the 50 mA range 0.4 us after the edge, and the model only about 40 mA after 0.8 us (model bench at tt, read from its first plot against the transistors). The settled currents agreed within 0.004 %, so the agreement row did not show it.

## Cause
The model moved the gate toward its target at (target - gate) / TAU from the release onwards, and TAU is the loop's tail time constant, taken from the current's last approach from 90 % to 98 % of its settled value. In the circuit the amplifier's slew help drives the gate at full rate until the error falls below about 15 %, so the loop's small-signal time constant governs only the tail. The gate slew was also taken as the smaller of the two ranges, while the 50 mA range slews about three times faster.

## Fix
The model slews the gate at SLEW while the current is more than HELP_STOP (0.15) from the regulated current, and only then follows TAU, and SLEW is taken for each range from the core's release. On the same stimulus the model then settles within 5 % in 1.19 us and 0.56 us, against 1.03 us and 0.71 us for the transistors on 10 mA and 50 mA (model bench at tt, commit 000dc14).
