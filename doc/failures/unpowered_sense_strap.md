# Unpowered ramp: the run aborts on the extracted array

## Failure
With both supplies at 0 V and the cathode ramped to 5.5 V, ngspice aborted with "Timestep too small" on VDD once K passed about 1.95 V, at tt, slow and fast (unpowered bench, extracted array). The same bench on the schematic array ran through, with a peak of 0.0087 mA at fast (unpowered bench, fast, schematic array).

## Cause
The extraction couples the sense drain strap to K by 80 fF. With the equalizer unpowered, SD has no other path, so the ramp lifts it until the sense cascode's p-well junction conducts into the deep n-well on VDD, which sits at 0 V. That junction is written with a token area of 0.01 um2 (see the note on the equalizer's well diodes), and the solver could not follow it into forward conduction. With the 80 fF capacitor removed the fast run finished, and with the other two SD capacitors removed instead it still aborted (ngspice runs of the bench's deck, fast, extracted array). A real junction area of 100 um2 let the run finish but broke the DC balance at SD again, with the 10 mA range 16 % to 21 % off (accuracy bench, tt, 30 samples, extracted array). Neither gmin, rshunt, reltol, Backward Euler nor the trapezoidal rule moved the abort by more than a few nanoseconds.

## Fix
None yet, and the four unpowered rows are listed. The planned fix is in the layout: the sense drain strap gets a grounded shield from the drain metal, so that K no longer couples into SD.
