# Recovery after a cathode short or a supply sag: gate wind-up

## Failure
The review's recovery case (fast corner, 50 mA, cathode at 1.0 V, a 4 us short) first missed both of its rows. After the short was released the sink peaked at 405 mA, 763 % above the setting, and was still 343 % high 2 us later (recovery bench, schematic). Once the bench also sagged the LED supply by 1.2 V for 4 us, the sink peaked 232 % above the setting after the supply came back (recovery bench, fast, schematic with the extracted array, before the fix below).

## Cause
While the cathode is below compliance the sense unit has no drain voltage, so the loop sees no current and drives G to VDD, as it must for the detector to flag the loss. When the cathode comes back, the array sits near 1.2 Ohm and the current follows the cathode until the downward slew help has pulled G from VDD back to about 1.6 V. With a gain of 100 that help sinks at most about 0.5 mA, which moves the gate's 100 pF in about 0.8 us. After a short, a second effect sets the peak: the LED carries its own short-circuit current in the 1 uH wiring, and at release that current, 420 mA at the fast corner, reaches the pin whatever the gate does.

## Fix
The first step raised the downward help to a gain of 100, and the sink was back within 3.7 % of its setting 2 us after a short (CI run of commit f93c540, schematic). A second attempt, after the array was drawn, raised the help's output pair five times (XMD2 500/0.5, XSD 1000/0.5, gain 500): the peak after the supply sag fell from 232 % to 12.7 % at fast and 7.7 % at slow, and the sink was back within 1.8 % and 0.7 % (recovery bench, schematic with the extracted array). The peak after a short stays open, since no sink can refuse the wiring's stored current without the cathode flying above its rating.

A third attempt bounded the gate during the short, to see what the sink gains when it refuses part of the wiring's current. It was a study on a copy of the recovery bench, not a circuit, with the gate held by a bench diode (fast corner, schematic with the extracted array). Bounded near 2.0 V, 0.35 V above the 50 mA working gate, the peak after the short fell from 760 % to 266 % (183 mA) and the cathode flew to 9.6 V instead of 8.6 V. Bounded near 1.72 V it fell to 176 % (138 mA), the cathode reached 10.2 V, within 0.3 V of the drain rating of the 5 V devices, and the bound already held the 50 mA sink 22 % below its setting. A bound low enough for the 20 % row would take the cathode past that rating, as the energy in the 1 uH wiring must go into the 1 nF cathode capacitor. The row therefore stays as a listed miss.
