# Dips bench: aborted runs after a range change with EN high

## Failure
The first dips deck changed RANGE from 50 mA to 10 mA with EN high, between the two groups of dips. At tt the run aborted with "Timestep too small" on the regulation amplifier's range_p node at 107.19 us, on the falling edge of the first 10 mA dip, and with ngspice's rshunt at 1 TOhm it aborted at the same instant on VDD (dips bench, tt, schematic with the extracted array). With the 10 mA dips moved 0.25 us later, tt ran through, but fast aborted in the same way at 107.44 us (dips bench, fast, schematic with the extracted array).

## Cause
After the change from 50 mA to 10 mA with EN high, the sink cycled between 0 mA and 24 mA at tt, and between 0 mA and 21 mA at fast, with a period near 2.75 us until the first dip (the same two runs). This is the oscillation of the 10 mA range that the CINDR design review lists as DR15 after a sag or a short, here set off by the range change alone. The deck with the 10 mA dips first, from the operating point, ran through at tt.

## Fix
The dips deck takes EN low from 92.25 us to 98.25 us and changes RANGE in the middle, so the 10 mA group starts from an ordinary enable. EN is high through every dip. With EN low from 90.25 us instead, the slow corner's 7 us hold left the release after the last 50 mA dip too little time, and that dip's figure read 96.5 % (dips bench, slow, schematic with the extracted array). A range change with EN high lies outside the RANGE pin's rule, and no bench holds it. Once the downward help had its floor and equal strength on both ranges, a copy of the function bench that changes RANGE from 50 mA to 10 mA and back with EN high settled within 2 us of each change at tt and fast, with no cycling and FAULT low (a run outside CI on the circuit of commit 49d616f, schematic with the extracted array).
