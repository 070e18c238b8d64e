# Model bench: the 50 mA cathode sweep settled 41 % high at fast

## Failure
On the circuit with B = 4 on the 50 mA range, the model bench at the fast corner read ERROR_HIGH as 41.5 % and SLOPE_HIGH as -9.2 % per volt, and the model then disagreed with the transistors by 40.1 % on the 50 mA pulse (model bench, fast, schematic blocks with the extracted array, run outside CI). The transistor pulse itself settled at 50.49 mA. The tt run, which CI judges, was not affected.

## Cause
The core's cathode sweep is a DC sweep of the whole loop, run on 10 mA and then, after a reset, on 50 mA. At the 1 nA current tolerance that the transient benches need, the solver accepted a poorly converged operating point on 50 mA, the same fault that the stability bench showed (failure note on the stability bench's servo).

## Fix
The sweep deck solves to 1 pA. ERROR_HIGH at fast is then 1.18 %, and the model agrees with the transistors within 0.20 % (model bench, fast, run outside CI). The accuracy bench ran the same kind of sweep, and at 1 pA it still failed with mismatch, so it is now a transient (failure note on the accuracy bench's DC sweep).
