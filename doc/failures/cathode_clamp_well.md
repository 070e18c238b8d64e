# Cathode clamp: output drain forward-biased into its own well

## Failure
With the first cathode clamp in place the 50 mA sink regulated at 41.0 mA instead of 50.6 mA at the fast corner, and during the 4 us cathode short G sat at 0.77 V instead of climbing to the wind-up bound near 1.95 V (study copy of the recovery bench with G, K and VB saved, fast, schematic with the extracted array, the clamp of the next paragraph). At the slow corner the sink was right.

## Cause
The clamp's output PMOS had its source and n-well on K and its drain on G. In regulation G sits about 0.6 V above a 1.0 V cathode, and during a short about 1.9 V above it, so the drain junction was forward-biased into the well and drew current out of G. At 85 C 0.55 V across the 200 um2 drain was enough to take tens of microamperes, which the loop made up with a lower sense current. At -40 C the same bias carried almost nothing.

## Fix
An NMOS diode (XKB) now sits between the output's drain and G, so the drain cannot fall below G. It costs one gate-source drop of clamp headroom, and the output device was widened from W/L 800 to 2400 to win it back. Alone on a DC sweep of K with G at 0 V, the clamp carries 10 mA into G at 8.27 V (fast), 8.37 V (tt) and 8.40 V (slow), and leaks 45 nA to 65 nA at 5.5 V (schematic).
