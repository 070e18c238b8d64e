# Wind-up bound: a hard loss of regulation no longer reached the trip

## Failure
With the first wind-up bound, G stopped near the replica level VB and only the held trickle lifted it further. In the first case of the fault bench (50 mA, LED supply 1 V down at 12.3 us, enable falling 21 us later) the detector never fired within the enable pulse, so fault_delay and fault_off could not be measured (fault bench, fast, schematic with the extracted array, commit 296de89). The sink sat at 22 mA to 27 mA for the rest of the pulse.

## Cause
Above VB the gate rose with the trickle's 10 uA alone, after the trickle's own delay of about 10 us. From VB (1.95 V at fast) to the trip (5.25 V) the gate's 125 pF needed another 40 us.

## Fix
A short event and a sustained loss differ only in how long they last, and the held trickle already times that. Once the trickle starts, the steering pairs' reference is lifted to VDD, so the full upward drive returns and G reaches the trip within about a microsecond. The trickle's ramp capacitor was first cut from 3.6 pF to 2.4 pF, so that it started 6.5 us after the drop at fast instead of 9.8 us. G then took another 3.2 us to climb from VB (2.25 V) to the trip, because the sink still carried 22 mA to 32 mA and the error was only about half of the setting, and the flag rose 19.2 us after the drop, 0.7 us too late for the pulse (study copy of the fault bench's first 35 us, fast, schematic with the extracted array, commit 57790cf). The capacitor is now 1.8 pF, which starts the trickle about 4.9 us after the drop at fast, while a 4 us short with its recovery fills the ramp to about 83 % of its threshold and the recovery bench's sag, with its return edge, to about 94 %.
