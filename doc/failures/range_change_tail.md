# Range change before enable: current tail on the 10 mA range

## Failure
With RANGE changed 1 us before each enable edge, 1 us after the previous pulse ends, a 10 mA pulse that follows a 50 mA pulse settled in 1.79 us to 1.84 us at the typical corner (extended settling bench, tt, schematic, design of commit a70dfba). The same step settled in 0.84 us to 1.31 us on the older settling bench, which set the range 5 us before enable (settling bench, tt, schematic, commit a70dfba). The current approached its setting from above, so the late part of the step was a slow tail rather than the loop's own settling.

## Cause
The mirror switched its four range units off at their sources. Their source and cascode nodes, about 6 pF, were left floating and recharged through the units in weak inversion, so IREG kept a decaying excess current for microseconds after RANGE fell. The regulation amplifier's PMOS range copies (XSD4, XSA4, XSI4, XSW4) were also switched at their sources, with the same floating nodes, and the level shifter that drove those switches pulled up with only 1 uA.

## Fix
The range units are never switched. The mirror's four units sink 40 uA at all times into IRNG, a PMOS diode of their own in `cindr_regota`, and the amplifier's range copies take their gate from that diode and always conduct. RANGE only steers each copy's drain, either to its node (A, NI or R) or to ground, so no node floats and the bias currents do not change with the range. The range level shifter has an inverter with a threshold near 1 V and a keeper, so both steering levels are restored within a fraction of the 1 us set-up. After the fix, the 10 mA pulses that follow 50 mA pulses settled in 0.80 us to 1.02 us at tt, with a worst settling time over all twelve pulses of 1.36 us at tt and 1.29 us at slow (extended settling bench, schematic, commit ec706b9).
