# Wake-up: the 10 mA enable after a long standby settles just past 2 us at slow

## Failure
The standby bench's 10 mA wake-up (IREF applied 10 us before EN rises, cathode at 1.0 V, 1 uH) settles within 5 % after 2.092 us at the slow corner, against a 2 us limit (standby bench, slow, schematic with the extracted array). The 50 mA wake-up takes 0.499 us, and both wake-ups take about 1 us at tt and fast.

## Cause
The sink reaches 10.7 mA 1 us after the enable edge, then dips to 9.2 mA while the gate falls by about 25 mV, and climbs back at the rate that B times the error gives on the 110 pF gate. The circuit before the standby fix shows the same dip in the same bench and settles after 1.98 us, so the margin was already near zero (the standby deck run on that circuit, slow, schematic with the extracted array). The standby fix adds about 0.05 us, and the comparator's six units on PD about 0.07 us (both from copies of the deck with one part removed at a time). The settling bench, whose 10 mA steps follow a range change 1 us before, gives 1.684 us at slow.

## Fix
None yet. The row stays open with its best figure.
