# Gate pull-up: G stalled short of the detector trip

## Failure
With the LED current limited 10 % below the setting at the fast corner (5.5 V), G climbed at 0.02 V/us to 0.04 V/us on the 10 mA range and did not reach the detector trip within 150 us. On the 50 mA range it stalled 0.239 V below VDD (transient of the core blocks with REL held high, fast corner, schematic, run outside the benches).

## Cause
Two things held G back. Near the trip the Rpd return had only about 0.2 V across its PMOS mirror and cascode, which needed about 0.45 V, so at 0.25 V below VDD it left 10.5 uA of the 30 uA in Rpd uncancelled (DC sweep of the pull-down alone, fast corner, schematic). The output mirror of the regulation amplifier (W/L 5) lost its own headroom at 25 uA. Away from the trip the only pull-up below the slew help threshold is B times the error, 4 uA for a 10 % shortfall on the 10 mA range, which lifts the 110 pF gate by 4 V in about 110 us, and 2.4 uA for 6 %.

## Fix
The return mirror was widened to W/L 80 and its cascode to W/L 800, which leaves 0.68 uA uncancelled at 0.2 V below VDD and keeps pulldown_return at 1.31 % (pulldown bench, fast, schematic). The output mirror of the amplifier is W/L 40.

Doubling the output mirror gain instead brought the 10 mA shortfall to the trip in 70 us but cut pm_regulation at the fast corner from 62.9 deg to 39.7 deg (stability bench, fast, schematic), so the small-signal gain was left as it was. A trickle was added to the upward slew help instead. It starts at an error of 2.25 %, gives sixteen times the excess of a half-scale copy of B x I1, is capped at 1.15 B Ib (6.9 uA on 10 mA, 17 uA on 50 mA), and is off at balance.

The trickle went through four forms, each judged on the settling bench at the fast corner (schematic) and on the shortfall transient above.

| Form | Settling time | Overshoot | 6 % shortfall on 10 mA, detector output after |
|---|---|---|---|
| No trickle | 1.28 us | 1.6 % | over 150 us |
| Cap device on the output only, 3.75 % threshold | not run | not run | 107 us, because the cap device's triode drop cut the gain from 8 to about 1 |
| Matching cap device on the diode | 2.02 us | 14.5 % | 66 us |
| Cap device in weak inversion, no diode cap | 1.74 us | 5.3 % | 97 us |
| Matching cap device on the diode, with a clamp diode on P2 | 1.79 us | 7.5 % | 80 us |

In the second form the diode node collapsed toward ground once its side was capped, and the trickle kept pushing for several hundred nanoseconds after the error fell below its threshold. The last form keeps the node within one diode drop of VDD and is the one in the circuit. At the slow corner it settles in 1.83 us with 10.3 % overshoot, and at tt in 1.44 us with 6.4 % (settling bench, schematic), against 1.40 us and 10.7 % at slow before the change.

Once the range steering and B = 3 on 50 mA were joined with this change, the trickle broke settling: the 10 mA steps overshot, undershot by 6 % and settled in 2.02 us at tt and 2.60 us at fast (settling bench, extracted array). Moving its threshold to 5.5 % gave 2.00 us and 2.49 us. Without the trickle the same bench settled in 1.51 us at tt and 1.92 us at fast, so the trickle was removed, and the 10 % shortfall on 10 mA at fast again stays short of the trip after 100 us (fault bench, fast, extracted array). That row is listed, with this trickle as its first attempt.


## Second attempt: a held trickle
The trickle came back in a form that cannot act within a settling step. A comparator of its own (half a third of the input diode against 1.2 times the same share of Ib) flags an error above about 3 %. While it does, about 0.25 uA ramps a 3.6 pF capacitor, and once the ramp passes one NMOS threshold, after roughly 10 us by design estimate, a fixed 10 uA joins the upward slew help into G. A switch empties the ramp once the error falls back, and another holds it empty while REL is low. At balance the comparator reads no error, so the ramp stays empty and the trickle is off, and the sink's DC point is untouched. A settling step (under 2 us) and the 4 us supply sag of the recovery bench never reach the end of the ramp.

| Corner | fault_shortfall, 10 mA | fault_shortfall, 50 mA | settle_time |
|---|---|---|---|
| tt | 40.5 us | 24.4 us | 1.47 us |
| slow | 32.5 us | 20.5 us | 1.33 us |
| fast | 57.5 us | 33.4 us | 1.85 us |

The figures come from the CI run of commit 02417fd (fault and settling benches, schematic blocks with the extracted array). In the same run the recovery bench at fast gave a sag peak of 2.1 % and a return within 1.2 %, against 1.9 % and 1.2 % in the CI run of commit 563bfd3, without the held trickle. The row is met at every corner.
