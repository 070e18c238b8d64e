# Stability bench: the cathode servo let the operating point settle at 0 V

## Failure
With B = 4 on the 50 mA range, the stability bench stopped at the fast corner with "loop gain below unity at the lowest frequency" for the 50 mA case at VDD - 1.5 V (stability bench, fast, schematic with the extracted array, run outside the benches). The loop gain there was 4e-5 at every frequency, and the same case run alone in ngspice without the sign-off's settings gave 560.

## Cause
The bench set the LED supply with a DC servo, an integrator through 1 F with 1 GOhm across it, that drives the cathode to its target. Under the sign-off's solver settings the operating point of that case settled with the cathode at 0 V, the gate at 5.46 V, the trickle on and the servo's output at an unphysical level, which the servo's near-infinite DC gain allows. The loop is open there, so the bench read no gain. The same operating point came out when the case was run alone, and a `.nodeset` on the cathode and gate made the operating point fail outright.

## Fix
Two changes were needed, and each alone left the fast corner failing (stability bench, fast, schematic with the extracted array, runs outside the benches). The servo is gone. The LED supply is computed from the setting, the cathode target and the LED model at the run's temperature, as in the settling bench. The cathode then sits within 2 mV of its target in every case at tt, slow and fast (the same bench with the operating point printed, run outside the benches), and a state with the cathode at 0 V would need amperes through the LED, which the array cannot sink at 0 V. With the computed supply alone, the 50 mA case on 1 uH at VDD - 1.5 V still read an equalizer loop gain of 6 at 10 Hz, against 1560 on 10 nH, whose operating point is the same: at the 1 nA current tolerance that the transient benches need, the solver stopped short at a poorly converged point. The bench now solves its operating points to 1 pA, and every case gives its margin (59.67 deg worst for the regulation loop at slow, 53.71 deg for the equalizer at fast).
