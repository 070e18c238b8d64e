# Regulation amplifier: standby current above the enabled current

## Failure
With IREF on and EN low the sink drew 752 uA from VDD and the logic rail on the 50 mA range and 307 uA on the 10 mA range, against a 200 uA limit (standby bench, tt, schematic with the extracted array, before the fix).

## Cause
A copy of the standby deck with each block fed through its own 0 V source (tt, schematic with the extracted array) put 702 uA of the 752 uA in the amplifier, 36 uA in the equalizer, 11.5 uA in the detector and 0.9 uA in the supply monitor; the pull-down drew nothing. With the gate clamped the sense current is zero, so the common-gate input carried the whole copy (about 55 uA on 50 mA) instead of Ib. The gain-B mirrors then ran that current times B three times over: into the output diode, from XMP2 into the clamp, and from XMN3 through the upward help's diode XMU1. The 3 B Ib source of the upward help added 68 uA.

## Fix
While REL is low, rel_n turns the four range units of the copy off at their source switches, and XMCS, a common-gate device five times as wide as XMCG on the same gate, shares the current left at A with XMCG through XSCS. The input then carries about the 10 mA Ib (1.5 uA) on both ranges and the amplifier idles near balance. XST1 opens the 3 B Ib source while REL is low. Standby is now 134.1 uA at tt, 130.3 uA at slow and 139.8 uA at fast (standby bench, schematic with the extracted array). The settling bench gives 1.506 us at tt, 1.684 us at slow and 1.945 us at fast (schematic with the extracted array), against 1.475 us at tt and 1.849 us at fast before.

A first fix kept only 4 uA of XMA0 on while REL was low and switched the rest of the copy off. At fast the settling bench's 10 mA step at a 4.0 V cathode then cycled between 0 and 15 mA. In standby the 4 uA, less the keep-alive's 2.5 uA, could not lift A and SD as fast as the cathode rose with the LED supply, so A sat on SD with the input off, the downward help held the gate at release, and the late start overshot by 30 % until the downward help pulled the gate to 0 V. A current sink at A has the same limit. XMCS gives way as A falls, as XMCG does, so the whole copy is still there to lift A and SD.

In the first version of the standby bench the LED supply moved for the 50 mA wake-up during sleep. The pin current that charged the array's drain while the cathode drifted up read as up to 2.4 uA of sink current at tt. The supply now moves in standby, and sleep begins 6 us after the enable falls.
