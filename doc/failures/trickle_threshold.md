# Regulation amplifier: the held trickle's threshold moved with corner

## Failure
The trickle's comparator was meant to start the trickle at a sense current 3 % below balance. The trickle bench (mirror and amplifier alone, G held, no mismatch, schematic) put the drop at 4.36 % on 10 mA and 3.90 % on 50 mA at tt with the comparator devices of 8 um2 to 16 um2, read where the comparator output crossed half the supply. After a first resize to devices of at least 200 um2 at L = 16 um and L = 20 um, with the same topology, the drop read where the trickle's 10 uA joins G (as the bench now reads it) was 4.36 % and 3.70 % at tt, 3.39 % and 2.92 % at slow and 6.68 % and 5.29 % at fast (10 mA and 50 mA), so the 10 mA range at fast stayed above the 5 % row before any mismatch.

## Cause
The comparator read the sense current against its own threshold, while balance is set at G by XMN2, XMP1, XMP2 and XMR2. At 5.5 V those devices sit at very different drain voltages from the diodes they copy, and in weak inversion the drain voltage moves their current. An operating point at balance (trickle bench, fast, 10 mA, schematic) gave XMN2 6.5 % above four times I1, XMP2 9.4 % above XMP1 and XMR2 5 % above four times Ib, so balance sat 2.3 % above the nominal sense current. The comparator's own trip stayed between 3.1 % and 3.7 % below the nominal current at the three corners, which left it 5.9 % below balance at fast.

## Fix
The comparator is now a replica of the output node. Six units of XMP2 (XCU, from PD) face sixteen long NMOS units (XCI, from NI) on a node Q, and an inverter (XCV with a 1 uA pull-up) turns Q into P2 for the ramp. The replica inherits the errors of XMN2 through PD, and its devices sit at drain voltages near those of XMP2 and XMR2, so the trip follows balance. XMP1 and XMP2 are written as sixteen units of the same 10/4 device so that XCU is a whole number of them. The nominal drop is now 2.58 % and 2.91 % at tt, 2.09 % and 2.46 % at slow, and 2.72 % and 3.02 % at fast (10 mA and 50 mA, trickle bench, schematic). Over 30 mismatch samples the worst range gives 2.68 % to 3.43 % at tt, 2.21 % to 3.06 % at slow and 2.82 % to 3.51 % at fast (trickle bench, schematic). The long XCI keeps the comparator's current at 3/8 of B Ib, where a copy of XMR2's own unit would need at least 5/8 of it to reach 200 um2, so the ratio between XCI and XMR2 is set by W/L and was centred by simulation rather than by unit count.
