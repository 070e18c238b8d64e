# Wind-up bound: a hard loss of regulation no longer reached the trip

## Failure
With the first wind-up bound, G stopped near the replica level VB and only the held trickle lifted it further. In the first case of the fault bench (50 mA, LED supply 1 V down at 12.3 us, enable falling 21 us later) the detector never fired within the enable pulse, so fault_delay and fault_off could not be measured (fault bench, fast, schematic with the extracted array, commit 296de89). The sink sat at 22 mA to 27 mA for the rest of the pulse.

## Cause
Above VB the gate rose with the trickle's 10 uA alone, after the trickle's own delay of about 10 us. From VB (1.95 V at fast) to the trip (5.25 V) the gate's 125 pF needed another 40 us.

## Fix
A short event and a sustained loss differ only in how long they last, and the held trickle already times that. Once the trickle starts, the steering pairs' reference is lifted to VDD, so the full upward drive returns and G reaches the trip within about a microsecond. The trickle's ramp capacitor was cut from 3.6 pF to 2.4 pF, so it starts after about 6.5 us at fast instead of 9.8 us (recovery study copy, fast), which still lies beyond a 4 us sag or short with its return.
