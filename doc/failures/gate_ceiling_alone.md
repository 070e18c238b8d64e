# Gate ceiling without the wind-up bound

## Failure
With the gate ceiling and the drain clamp in place but without the wind-up bound, the array gate still reached 5.83 V at fast after the 50 mA cathode short was released, against the 5.5 V gate rating, and the peak while the LED supply returned after a sag was 890 % at fast and 1094 % at slow (recovery bench, tt, slow and fast, schematic with the extracted array, with the ceiling alone in the amplifier, runs outside CI that were not committed). The other recovery rows were met.

## Cause
During the short the loop winds G up to VDD. At release the cathode flies to about 7.7 V, and the array's gate-drain capacitance couples a charge of tens of picocoulombs into G within tens of nanoseconds, some milliamperes. The ceiling (XGC, a 200/1 PMOS with its gate one reference drop below VDD) carries only tens to hundreds of microamperes just above VDD. It cannot be made stronger there without leaking at the detector's trip, 0.2 V to 0.3 V below VDD, where it must stay far below the held trickle's 10 uA: in DC runs of the ceiling alone (fast, 85 C), a 1000/1 device with 470 nA of reference took 2.4 mA 0.2 V above VDD but 20 uA 0.2 V below it.

## Fix
The wind-up bound keeps G near VB (about 2 V) during a short, so the coupled rise ends well below VDD: the gate peaks at 2.5 V to 2.8 V (failure note on the help's latency). The ceiling stays for what still reaches VDD.
