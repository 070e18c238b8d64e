# Drawn array: collapsed dummies stalled the whole-sink transient

## Failure
The function bench stopped at 4.50 us with "Timestep too small" on the cathode probe's branch (function bench, tt, extracted array reduced to collapsed lines with the 154 dummies kept as one line of m=154 mult=154). Nothing had been enabled yet at that time.

## Cause
Magic extracts every dummy of the ring as a transistor with its drain, gate, source and body on GND. The reduction collapsed them into one line whose four terminals are one net, and that line alone separated the failing run from the passing one. Magic also gives one dummy the whole tap diffusion as its source area, so the collapsed line carried a mean source area of 20 um2 and perimeter of 141 um.

## Fix
The reduction drops every transistor whose four terminals are on one net, as LVS does. The same bench then ran to the end and gave a worst pulse error of 0.52 % (function bench, tt, extracted array reduced without the dummy line).
