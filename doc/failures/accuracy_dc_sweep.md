# Accuracy bench: DC sweeps settled on points the sink never reaches

## Failure
In the CI run of commit 469ca74, accuracy_50ma failed at the fast corner: 7 of 30 mismatch samples read between 6.8 % and 100 % error, all above a 2.2 V cathode (accuracy bench, schematic with the extracted array). Sample 18 read 0 mA from 2.38 V up, and sample 4 read 37.1 mA to 38.0 mA from 3.1 V to 3.82 V and 50.67 mA again at 4.0 V. The bench was a DC sweep of the whole loop from 0.4 V to VDD - 1.5 V on each range, solved to 1 pA. Raising itl1 and itl2 to 1000 left 3 failing samples, and a sweep step of 0.01 in place of 0.05 still left sample 14 at 54.5 % (the same bench at fast with 30 samples, runs outside CI).

## Cause
The points are not states of the circuit. At sample 18's 0 mA point node A sat on its clamp with the gate at 0 V. The copy and the clamp then push some 60 uA into A, which could leave only through the sense cascode into SD, and with the sense unit off no device at SD takes it, so the point does not satisfy the circuit's currents. A transient of the same core at fast with the cathode held at 3.28 V, released from the clamp, settled between 50.04 mA and 51.09 mA in all 30 samples, sample 4 included (runs outside CI). With B = 4 on the 50 mA range the solver left the regulated branch between sweep points at the fast corner, as it did in the stability and model benches (failure notes on the stability bench's servo and the model's sweep tolerance).

## Fix
The sweep is a transient. REL rises at 2 us, and the cathode then climbs through the same 21 levels in 1 us ramps, 4 us apart, each read over its last 0.5 us. Without mismatch its figures are within 0.05 % of the DC sweep's at tt, slow and fast, and with 30 samples at each corner every sample meets the rows (worst 3.86 % on 10 mA and 2.19 % on 50 mA, both at fast, sample 18; accuracy bench, schematic with the extracted array, run outside CI). A corner with mismatch takes about 50 s a sample.
