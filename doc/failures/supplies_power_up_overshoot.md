# Power-up with EN high: the sink overshoots while VDD ramps

## Failure
With EN high and the logic rail up, VDD ramped from 0 V in 10 us takes the sink to 128 % of the 50 mA setting at tt, 164 % at slow and 137 % at fast (supplies bench, CI run of commit 563bfd3, schematic blocks with the extracted array). The row asks for at most 120 %.

## Cause
Two effects, both below the 2.7 V operating floor, were found with the core alone (50 mA, cathode held at 1.0 V, REL high, VDD from 0 V to the corner supply in 10 us; schematic blocks with the extracted array), in a deck run outside the benches that takes about 30 s.

1. The mirror's cascode gates sit on the reference input. While VDD is low the output legs are in triode and their cascode sources are near 0 V. As VDD rises they charge to about 0.55 V through about 13 pF of cascode gate capacitance, and that charge can only leave through the reference leg. At tt the reference node rose from 1.935 V to 2.127 V, the mirror gave 12.85 uA in place of 10 uA, and the sink reached 64.3 mA while VDD passed 2.2 V to 2.5 V. A DC sweep of VDD at tt gives at most 50.9 mA from 2.0 V up, so the excess is the ramp's, not the bias point's.
2. At slow, even with the mirror of attempt 2 below, the loop turns on near 1.75 V, before the amplifier has headroom: node A collapses to 0.34 V, the sink swings from 63 mA to 4.9 mA and regulates only from 2.4 V.

## Attempts
The first three attempts were judged on the core deck above at tt (3.6 V), slow (2.7 V, -40 C) and fast (5.5 V, 85 C), the fourth and fifth on the supplies bench.

| Attempt | tt peak | slow peak | fast peak | Result |
|---|---|---|---|---|
| None (design as built, core deck) | 64.3 mA | 67.9 mA | 69.4 mA | the two causes above |
| 1. Output cascode gates driven by a native follower from VDD, so that the injected charge leaves through the follower | 142 mA | not run | not run | the follower starves below 1.9 V and the mirror runs away; dropped |
| 2. Mirror cascodes at L = 4 um with a fifth of the fingers (same W/L, 1/25 of the gate area) | 53.0 mA | 64.5 mA | 51.4 mA | cures cause 1, not cause 2; costs 0.12 % to 0.13 % of extra current at 5.5 V from impact ionization (DC sweep, tt, -40 C and 85 C) |
| 3. Attempt 2 plus an undervoltage hold on the clamp alone (a PMOS and an NMOS diode in series gate the release device) | 113 mA | 199 mA | 76.0 mA | worse: with REL high the amplifier winds up behind the held clamp, and the gate is thrown up at release; dropped |
| 4. Attempt 2 plus a supply monitor (`cindr_uvlo`) whose output gates REL for the whole core at the top level | 50.1 mA | 49.7 mA | 50.9 mA | met on the supplies bench (schematic blocks with the extracted array), but attempt 2's short cascodes broke the accuracy bench's DC sweeps: at slow, with mismatch, they settled on wrong operating points in 288 of 300 samples (4 um) and in 7 of 24 (6 um); 8 um held in 24 samples |
| 5. The supply monitor alone, with the mirror as built | 52.0 mA | 51.7 mA | 52.9 mA | met on the supplies bench (schematic blocks with the extracted array) |

## Fix
Attempt 5 is in the circuit. The monitor's stack of one PMOS and one NMOS diode trips at 2.13 V at tt and between 1.93 V and 2.34 V over the corners from -40 C to 85 C, with 60 mV to 115 mV of hysteresis (DC sweep of the block alone), which stays below the 2.7 V floor with 0.36 V to spare. Its output, high on the logic rail until VDD is up, gates the timer's release in an `and2b` cell, so the amplifier, the equalizer and the clamp all start from their REL-low state once VDD can run the loop, as at a normal enable. By then the mirror's cascode charge (cause 1) has mostly drained, so the mirror keeps its 20 um cascodes. On the supplies bench the peak after release is 104.1 % at tt, 103.4 % at slow and 105.7 % at fast, and the sink stays at 0.72 uA, 0.50 uA and 0.83 uA or less while held (runs outside CI, schematic blocks with the extracted array). The monitor is a block that the architecture did not have.
