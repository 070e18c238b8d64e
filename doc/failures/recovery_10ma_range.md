# Recovery on the 10 mA range: late, weak downward help and an open equalizer loop

## Failure
Once the recovery bench ran both ranges, the 10 mA sink missed every recovery row. After the 4 us LED supply sag it peaked at 166 mA at tt and 146 mA at fast (1558 % and 1357 % above the setting), and 2 us after the short it was still 38 % and 53 % off. At fast it then cycled between 0 and about 22 mA for the rest of the pulse, with FAULT low (recovery bench, tt and fast, schematic with the extracted array, commit c1644a9).

## Cause
The downward help compared B x I1 with B Ib / 3, which is 2 uA on 10 mA against 7.5 uA on 50 mA, so it started four times slower and pulled a quarter as hard. Once it acted it drove G to 0 V. The sense unit then carried nothing, the equalizer loop opened (its keep-alive was off with REL high), its output railed, and SD came back far below K, so the sense unit under-reported on the next rise and the help fired again.

Three steps were tried in turn (recovery bench, tt and fast, schematic with the extracted array).
1. Equal strength and a floor. The help's reference became 7.5 uA on both ranges, with the R comparison made at 15 x I1 on 10 mA and 3 x I1 on 50 mA, and the help reached G through a diode of the array's device type. The 10 mA sag peak fell to 8.1 % and 9.1 %, but 2 us after a short the sink was still 7.8 % and 12.3 % off, because A had collapsed onto SD and the 11.5 uA copy took 0.5 us to lift it back, with the help on all the while. The 50 mA sag peak at fast rose from 2.1 % to 55 %, because the eleven extra N1 devices delayed R.
2. A clamp on A. Two PMOS diodes held A about two thresholds below VDD. The 10 mA back error fell to 1.8 % and 2.0 %, but the sag peaks rose to about 1700 %. A no longer fell below N1, so the drain-to-well junction of the common-gate input had stopped discharging N1, which was what had started R quickly before. R then waited for N1 to decay on its own, at the trip current of 0.5 uA.
3. The fix below.

## Fix
The clamp on A stays, and a mirror of its current (a quarter) is fed straight into R, so the excess that the clamp catches starts the help at once and A comes back within tens of nanoseconds when it ends. The help's output pair is halved (gain still 500), which halves the R node, and its floor diode is 300/1 um, which stopped G near 0.6 V at fast with the array near 0.1 mA. The equalizer's keep-alive sinks 0.5 uA through the cascode at all times, and 0.5 uA from a matched device enters A, so the loop stays closed at any sense current and the amplifier does not read the keep-alive as sense current. After the fix, and the standby changes merged after it, the worst of both ranges was 0.75 %, 3.9 % and 2.9 % 2 us after a short, 1.3 %, 5.2 % and 3.1 % for the peak after a sag, and 1.6 %, 3.9 % and 3.2 % for the hold figure, at tt, slow and fast (recovery bench in the `.ci/run` of a clean clone of commit 49d616f, schematic with the extracted array). The peak while the supply is still returning is not judged by a row. It was 90 mA on 10 mA and 107 mA to 111 mA on 50 mA at tt and fast (recovery bench with more nodes saved, run outside CI before those merges), and it stays open as a flash of the LED during the return edge.
