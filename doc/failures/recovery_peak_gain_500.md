# Peak after a cathode short, second attempt: downward help with a gain of 500

## Failure
With the array drawn and its reduced extraction in the benches, the peak after the 4 us cathode short at 50 mA (fast corner, 1 uH, cathode at 1.0 V) was still near 760 %, and the peak after a 4 us LED supply sag was 232 % (recovery bench, fast, schematic with the extracted array, before this attempt).

## Cause
The downward help with a gain of 100 sinks at most about 0.5 mA, which moves the gate's 100 pF in about 0.8 us. The peak after a short is set by the wiring's stored current, about 420 mA at fast, which is continuous at the instant of release.

## Attempt
The help's output pair was made five times wider (XMD2 500/0.5, XSD 1000/0.5, gain 500, commit 6294a18). The peak after the supply sag fell from 232 % to 12.7 % at fast and 7.7 % at slow, and the sink was back within 1.8 % and 0.7 % (recovery bench, schematic with the extracted array). The peak after the short stayed at 759 % at fast, with the wiring carrying 419 mA at release, so a faster gate does not move it.
