# Fault bench: the released short stalled at the slow corner

## Failure
The fault bench's seventh pulse, a cathode short on 1 uH released after FAULT latches, first had 10 kOhm across its second LED's wiring, as the settling bench has across its added wiring. At the slow corner the run aborted at 635.5 us with "Timestep too small" on the branch of the second LED's servo source, 1 us after the bench switch joined that LED to the cathode and before the pulse began (fault bench of commit 4d5a801, slow, schematic with the extracted array). The same deck ran through at fast in 486 s, with K at 14.0 V after the release.

## Cause
A copy of the deck cut to the seventh pulse alone stalled in the same way at slow, at the enable edge. Without the resistor, or with the switch replaced by a 1 mOhm resistor, that copy ran through, so the stall needs both the switch and the resistor across the wiring. Its mechanism inside the solver was not found.

## Fix
The second LED's wiring carries no damping resistor. A copy of the whole deck without it ran at slow in 507 s, with K peaking at 14.64 V after the release. A second arrangement was also run: the second LED always joined, its supply held 2.45 V lower until pulse 7, and the resistor kept. It ran in 576 s with a peak of 14.60 V, but the dark LED on 1 uH added a quarter more time points to the whole run, so the switch was kept.
