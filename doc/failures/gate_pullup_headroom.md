# Gate pull-up: G stalled short of the detector trip

## Failure
With the LED current limited 10 % below the setting at the fast corner (5.5 V), G climbed at 0.02 V/us to 0.04 V/us on the 10 mA range and did not reach the detector trip within 150 us. On the 50 mA range it stalled 0.239 V below VDD (transient of the core blocks with REL held high, fast corner, schematic, run outside the benches).

## Cause
Two things held G back. Near the trip the Rpd return had only about 0.2 V across its PMOS mirror and cascode, which needed about 0.45 V, so at 0.25 V below VDD it left 10.5 uA of the 30 uA in Rpd uncancelled (DC sweep of the pull-down alone, fast corner, schematic). The output mirror of the regulation amplifier (W/L 5) lost its own headroom at 25 uA. Away from the trip the only pull-up below the slew help threshold is B times the error, 4 uA for a 10 % shortfall on the 10 mA range, which lifts the 110 pF gate by 4 V in about 110 us, and 2.4 uA for 6 %.

## Fix
The return mirror was widened to W/L 80 and its cascode to W/L 800, which leaves 0.68 uA uncancelled at 0.2 V below VDD and keeps pulldown_return at 1.31 % (pulldown bench, fast, schematic). The output mirror of the amplifier is W/L 40.

Doubling the output mirror gain instead brought the 10 mA shortfall to the trip in 70 us but cut pm_regulation at the fast corner from 62.9 deg to 39.7 deg (stability bench, fast, schematic), so the small-signal gain was left as it was. A trickle was added to the upward slew help. It starts at an error of 2.25 %, gives sixteen times the excess of a half-scale copy of B x I1, and is capped at 1.15 B Ib (6.9 uA on 10 mA, 17 uA on 50 mA). It is off at balance. Its first form had the cap device in series with the output only, and the cap device's triode drop cut the mirror gain from 8 to about 1. The diode now has a matching degeneration. With it the detector output rose 49 us after a 10 % shortfall began on 10 mA and 18 us after on 50 mA, and 66 us after a 6 % shortfall on 10 mA (same transient, fast corner, schematic).
