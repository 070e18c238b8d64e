# Peak after a cathode short, first attempt: downward help with a gain of 100

## Failure
The review's recovery case (fast corner, 50 mA, 1 uH wiring, cathode at 1.0 V, a 4 us cathode short) first gave a peak of 405 mA after the short was released, 763 % above the setting, and the sink was still 343 % high 2 us later (recovery bench, fast, schematic, before the array was drawn).

## Cause
While the cathode is below compliance the loop drives G to VDD. When the short is released the array sits near 1.2 Ohm, and only a weak bias sink pulled the gate back. The LED's own short-circuit current, stored in the 1 uH wiring, also reaches the pin at release.

## Attempt
A downward slew help with a gain of 100, the twin of the upward help, pulls G down once the sense current exceeds the setting by about 10 %. The sink was back within 3.7 % of its setting 2 us after the short (recovery bench, schematic, commit f93c540), but the peak after release stayed at 763 % (schematic), because the wiring's 420 mA flows into the pin whatever the gate does.
