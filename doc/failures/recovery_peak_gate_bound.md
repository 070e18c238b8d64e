# Peak after a cathode short, third attempt: the gate bounded during the short

## Failure
After the two downward-help attempts the peak after the 4 us cathode short at 50 mA stayed at 760 % at fast, with the cathode flying to 8.6 V at release (recovery bench, fast, schematic with the extracted array, commit 49d616f).

## Cause
At release the 1 uH wiring carries the LED's own short-circuit current, about 420 mA at fast, and that current is continuous. A sink that holds its setting leaves the difference to the 1 nF cathode capacitor, and the wiring's 88 nJ would take it to about 13 V, past the 10.5 V drain rating of the 5 V devices. A sink that takes the current shows it as its peak.

## Attempt
The gate was bounded during the short to see what the sink gains when it refuses part of the wiring's current. This was a study on a copy of the recovery bench, with the gate held by a bench diode (fast corner, schematic with the extracted array), not a circuit. Bounded near 2.0 V, 0.35 V above the 50 mA working gate, the peak fell to 266 % (183 mA) and the cathode flew to 9.6 V. Bounded near 1.72 V the peak fell to 176 % (138 mA), the cathode reached 10.2 V, within 0.3 V of the drain rating, and the bound already held the 50 mA sink 22 % below its setting. A bound low enough for the 20 % limit would take the cathode past the drain rating, so the row is out of reach within the specification's wiring and stays printed as unmet with its best figure.
