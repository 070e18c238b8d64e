# Wind-up bound: steering pairs starved the amplifier at 2.7 V

## Failure
The first wind-up bound steered the amplifier's currents with three NMOS source-coupled pairs, one input on G and one on the replica level VB: B x I1 into the output diode or a dump, B x Ib out of G or out of VDD, and B x I1 into the fast help's node or a dump. Four results of it were wrong (recovery study copies and the settling bench, schematic with the extracted array, commit 296de89 and its successors in the worktree).

| Case | Result |
|---|---|
| 4 us short and sag, 50 mA, fast | G crept 0.27 V above VB before the return |
| settle_time, fast | 2.155 us with VB at 1.5 times the setting, 2.118 us at twice, against 1.96 us before |
| sag on 10 mA, slow | G was pulled to 0.87 V after the return and the sink was still 44 % low 2 us later |
| sag peak from the start of the return edge, fast | 178 % on 50 mA, 451 % on 10 mA |

## Cause
The pairs' common sources sit one NMOS threshold below the higher of G and VB, 0.25 V to 0.4 V on 10 mA at the slow corner. The mirror devices below them need about 0.7 V at full error, so the upward drive was cut to a fraction just when it had to lift G back after the downward help had overshot. Above VB the pair carrying 170 uA still leaked a few microamperes into G, which let G creep.

## Fix
A small comparator now sets UB while G is above VB, and UB opens the source switches of the output mirror XMP2 and of the fast help XMU2. Their diodes, the sink XMR2 and the trickle's comparator are untouched, so G hovers at VB on the sink's B x Ib, and nothing in the amplifier's DC path moves while G is below VB. XMP1 and XCU sit behind switches of the same density that are always on, which keeps the mirror ratios.

## Second attempt: comparator and source switches
With the comparator and the source switches the bound held G at VB within 10 mV during the slow corner's sags and shorts, and the sag came back within 0.73 % (50 mA) and 0.32 % (10 mA) 2 us after the return (recovery study copy, slow, schematic with the extracted array, commit 57790cf). At the fast corner the 10 mA sink came back from the 4 us short only to within 7.8 % after 2 us (recovery bench, fast, commit d9ccbc8). The short's release lifts G by about 1 V through the array's gate-drain capacitance, the downward help then pulls it to 0.82 V, below the array's threshold, while SD still sits above the returning cathode, and the upward drive needs about 0.8 us to bring the sink back. A larger comparator tail on the 10 mA range, which releases the bound within about 0.1 us, brought the figure only to 6.7 %, and the row stays missed at fast.
