# Unpowered ramp: the run aborted on the extracted array

## Failure
With both supplies at 0 V and the cathode ramped to 5.5 V, ngspice aborted with "Timestep too small" on VDD once K passed about 1.95 V, at tt, slow and fast (unpowered bench, extracted array). The same bench on the schematic array ran through, with a peak of 0.0087 mA at fast (unpowered bench, fast, schematic array).

## Cause
The extraction couples the sense drain strap to K by 80 fF. With the equalizer unpowered, SD has no other path, so the ramp lifts it until the sense cascode's p-well junction conducts into the deep n-well on VDD, which sits at 0 V. That junction is written with a token area of 0.01 um2 (see the note on the equalizer's well diodes), and the solver could not follow it into forward conduction. With the 80 fF capacitor removed the fast run finished, and with the other two SD capacitors removed instead it still aborted (ngspice runs of the bench's deck, fast, extracted array). A real junction area of 100 um2 let the run finish but broke the DC balance at SD again, with the 10 mA range 16 % to 21 % off (accuracy bench, tt, 30 samples, extracted array). Neither gmin, rshunt, reltol, Backward Euler nor the trapezoidal rule moved the abort by more than a few nanoseconds.

## Fix
The drain's met3 columns now break over the centre row, and a met3 plate on GND covers the sense drain strap there, with the drain plane above it. The strap's coupling to K fell from 80 fF to 29 fF, and its coupling to GND rose from 88 fF to 128 fF (Magic's extraction). A first plate, 0.15 um narrower on each side than the strap to keep the wide-metal spacing, left 31 fF and still aborted at fast near the end of the ramp, so the column ends moved to let the plate cover the whole strap. With it the bench runs at every corner, with a peak of 0.024 mA at fast (unpowered bench, tt, slow and fast, extracted array). The residue comes from the centre row's own drain straps on met1, which pass under the sense strap.
