# Settling: 50 mA step at the low compliance end

## Failure
Settling had been judged only with the cathode near 1.0 V. With the cathode settling at 0.41 V, the 50 mA step took 2.39 us on 10 nH and 2.26 us on 1 uH wiring to stay within 5 % at the typical corner (extended settling bench, tt, schematic, design of commit a70dfba), against 2 us. With the range steering of the range-change fix alone and B still 2, it took 2.24 us (same bench, tt, schematic).

## Cause
At 0.4 V the array is in triode, so its transconductance and the loop gain fall. The 50 mA regulation crossover was 141 kHz at a 0.4 V cathode against 355 kHz at VDD - 1.5 V (stability bench, tt, schematic, commit a70dfba). Once the upward slew help stops at a 30 % error, the rest of the step is linear settling at that crossover, which takes about 1.8 time constants of 1.1 us.

## Fix
B on the 50 mA range was raised from 2 to 3. A fourth third of a unit now joins the amplifier's input diode on that range, where a whole unit used to join it, and the downward slew threshold source grows to match. The upward slew current scales with B, so it rises by half as well. The 50 mA crossover at 0.4 V is 200 kHz and the highest is 562 kHz at VDD - 1.5 V, with 65.9 degrees of worst regulation margin at tt (stability bench, tt, schematic, commit ec706b9).

B = 4 was tried first. It settled the same step in 0.97 us at tt, but the quiescent current rose from 286.8 uA to 384.8 uA (quiescent bench, tt, schematic), over the 350 uA limit, because the output mirrors, the 3 B Ib threshold source and the slew thresholds all carry currents proportional to B times Ib. With B = 3 and the amplifier's bias diode current halved to 5 uA, the quiescent current is 337.0 uA (quiescent bench, tt, schematic, commit ec706b9), and the 50 mA step at 0.41 V settles in 1.36 us at tt and 1.02 us at slow (extended settling bench, schematic, commit ec706b9). At the fast corner it settled in 1.69 us, with the worst overshoot of 14.9 % on a 10 mA step at VDD - 1.5 V on 1 uH (extended settling bench, fast, schematic, the same design before the bias diode current was halved). The run at the fast corner did not finish at first, because of the wiring switch (see the note on the supply ramp stalls). With the switch closing only once, the joined design settles in 1.51 us at tt and 1.92 us at fast (settling bench, extracted array).
