# Fault bench: the slow corner ran past its time-out

## Failure
The fault bench with five enable pulses (520 us) and 1 uH wiring did not finish within 30 minutes at the slow corner (fault bench, slow, schematic). The same deck took 549 s at the fast corner.

## Cause
With the sink latched off, the dark LED's 30 pF and the cathode capacitor ring against 1 uH near 30 MHz. At -40 C the LED conducts almost nothing, so the Q is near 90, and the solver held steps near 1.7 ns for tens of microseconds after every edge. A 40 us stretch of the deck needed 10 500 accepted points and 57 s at the slow corner (the deck cut to 40 us, slow, schematic).

## Fix
The fault bench uses 10 nH wiring, because no fault-path figure depends on the wiring. The same 40 us stretch then took 21 s, and the whole deck 421 s at the slow corner, 299 s at fast and 415 s at tt (fault bench, schematic, with other simulations sharing the machine).
