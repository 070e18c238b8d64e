# Supply return: the downward help still starts too late for 120 %

## Failure
While the LED supply sags, the wind-up bound holds G at the replica level VB, which passes about twice the setting once the cathode is back in saturation. When the supply returns over 1 us, the sink rises at 45 mA/us (10 mA range) to 100 mA/us (50 mA range), and its peak from the start of the return edge must stay within 120 % of the setting. With the bound alone (commit ad70f30 with the bench and equalizer branches merged, recovery bench, schematic with the extracted array, figures recorded before this work) the peak was 170 % and 372 % at fast and 210 % and 508 % at slow (50 mA and 10 mA), and the 10 mA sag peak at slow had risen to 67.3 %.

Two changes to the amplifier brought the peak down, and every recovery row is now met at slow, typical and fast, but the 120 % target is still missed. The table gives the return peak and the worst sag peak of the final circuit (commit 19768aa, whose circuit is that of commit 1856609, recovery bench, schematic with the extracted array).

| Corner | 50 mA | 10 mA | Sag peak |
|---|---|---|---|
| fast | 143.3 % | 178.9 % | 1.5 % |
| tt | 148.4 % | 216.7 % | 0.1 % |
| slow | 155.7 % | 256.9 % | -0.5 % |

The other recovery rows of the same runs are given below.

| Corner | back | sag back | hold | gate peak | cathode peak | fault |
|---|---|---|---|---|---|---|
| fast | 1.74 % | 1.53 % | 2.33 % | 2.80 V | 8.25 V | 0 |
| tt | 0.49 % | 0.13 % | 1.02 % | 2.64 V | 8.14 V | 0 |
| slow | 1.14 % | 0.80 % | 1.14 % | 2.52 V | 8.30 V | 0 |

## Cause
Three delays stood between the excess and the help, found on study copies of the recovery bench at fast with the amplifier's nodes saved (schematic with the extracted array).

1. N1 carries about 3 pF of gate and could only decay through its own diode, so XMN4 and XMN5 held R low for about 0.8 us after the sense current passed the copy.
2. G rose above VB by up to 0.2 V during the return edge, because the array's drain couples the returning cathode into the gate and only the B x Ib sink held it.
3. Node A must fall about 1.3 V, from its balance level to the XAC clamp, before any clamp current flows. At the small excess of the first tenths of a microsecond this takes 0.15 us to 0.25 us, in which the sink rises by another 20 % to 50 % of the setting.

The first two are removed. The third remains and sets the residual peak. The 67.3 % sag peak at slow was not studied on its own, because it vanished with the first change below (1.8 %).

## Fix
1. A PMOS copy of the clamp current (XACN, one to one with XAC1), less a dead zone of about a tenth of Ib (XNB), drives an NMOS mirror that pulls N1 to ground with twenty times the excess. Alone it gave 160.5 % and 238.7 % at fast and 190.1 % and 325.4 % at slow, but the 10 mA sink at fast came back from the short only to within 7.9 % after 2 us (hold 8.1 %). N1 then had to fall from its full-error level to balance on its own diode and lagged the recovery, so the sink overshot to 10.8 mA and decayed slowly (recovery bench and a study copy, working copy on the merge commit 26638a1).
2. Pulling N1 onto its replica NI instead of ground was tried to keep it near its working level. It latched, since N1 at the level of NI reads no error, and the 10 mA sink stayed 124.5 % above its setting at fast (recovery bench, same working copy). It was dropped.
3. XMN3, XMN4 and XMN5 were cut to 2.5/2 units of the same W/L, which takes about 1.5 pF of gate off N1, and a 90 uA sink (XKG, a copy of IREG switched on by UB) pulls G down while it is above VB. This is the final circuit of the tables above. On a study copy at fast with the first change, the sink held G at or below VB through the 10 mA return edge, where G had reached 1.41 V against a VB of 1.35 V.
4. A help that starts early while G is at the bound was tried last. XMW1, switched on by UB, added current to R's reference, so the help started once the sink was back to about 85 % (37 uA) or 95 % (22 uA) of the setting instead of 110 %. It was dropped, because the help then pulls G well below the working gate, and the longer shortfall that follows appears to start the held trickle. The table gives its figures (recovery bench, schematic with the extracted array, working copy on commit 1856609 for 37 uA and commit 206d4a9 for 22 uA).

| Early help | Corner | Return peak, 50 mA | Return peak, 10 mA | Missed or tight row |
|---|---|---|---|---|
| 37 uA | fast | 135.9 % | 141.6 % | sag peak 20.0 % (10 mA) |
| 37 uA | slow | 136.8 % | 164.2 % | none |
| 22 uA | fast | 128.5 % | 155.9 % | none |
| 22 uA | slow | 123.0 % | 180.2 % | none |
| 22 uA | tt | 150.7 % | 167.4 % | sag back 10.0 %, hold 10.0 % (10 mA) |

At tt with 22 uA the 10 mA sink was pulled to 1.5 mA at 76.5 us, climbed back, rose again to 11.6 mA at 78.0 us with the cathode already at 1.0 V, was pulled down once more and was still about 10 % low 2 us after the edge.

What remains is the swing of A. A clamp nearer the balance level of A would conduct at balance at the fast corner, and an early help needs a landing level for G rather than the help's full pull.

## Other benches
The final circuit was also run on the settling bench at fast and slow, the fault bench at fast and the quiescent bench at tt (schematic with the extracted array, commit 19768aa). The rise of the quiescent current by 5.3 uA was not traced within this attempt.

| Bench | Corner | Result |
|---|---|---|
| settling | fast | settle_time 1.963 us (at most 2), overshoot 0.53 % |
| settling | slow | settle_time 1.729 us, overshoot 0.14 % |
| fault | fast | every row met: delay 9.08 clocks, off 0.65 uA, drag 35.0 us, shortfall 55.5 us, release cathode peak 9.77 V |
| quiescent | tt | 346.2 uA (at most 350), against 340.9 uA before this work |
