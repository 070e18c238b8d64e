# Regulation amplifier: standby current above the enabled current

## Failure
With IREF on and EN low the sink drew 752 uA from VDD and the logic rail on the 50 mA range and 307 uA on the 10 mA range, against a 200 uA limit (standby bench, tt, schematic with the extracted array, before the fix).

## Cause
A copy of the standby deck with each block fed through its own 0 V source (tt, schematic with the extracted array) put 702 uA of the 752 uA in the amplifier, 36 uA in the equalizer, 11.5 uA in the detector and 0.9 uA in the supply monitor; the pull-down drew nothing. With the gate clamped the sense current is zero, so the common-gate input carried the whole copy (about 55 uA on 50 mA) instead of Ib. The gain-B mirrors then ran that current times B three times over: into the output diode, from XMP2 into the clamp, and from XMN3 through the upward help's diode XMU1. The 3 B Ib source of the upward help added 68 uA.

## Fix
The copy into A is split. XMA0 keeps a standby part of 4 uA, the keep-alive's 2.5 uA through the sense cascode plus the 10 mA Ib, and the rest of the copy (XMAS and the range units XMA4) sits behind source switches on rel_n, which are off while REL is low. The common-gate input then carries about Ib and the amplifier idles near balance. XST1 opens the 3 B Ib source while REL is low. Standby is now 136.6 uA at tt and 142.7 uA at fast (standby bench, schematic with the extracted array), and the settling bench gives 1.461 us and 0.72 % overshoot at tt against 1.475 us and 0.17 % before.

In the first version of the standby bench the LED supply moved for the 50 mA wake-up during sleep. The pin current that charged the array's drain while the cathode drifted up read as up to 2.4 uA of sink current at tt. The supply now moves in standby, and sleep begins 6 us after the enable falls.
