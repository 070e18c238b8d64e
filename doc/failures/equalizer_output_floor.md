# Equalizer: SD stayed above K below compliance at the fast corner

## Failure
With the cathode forced below compliance on the 10 mA range, SD stayed 2 mV to 6.5 mV above K, so the sense unit reported its share high and the loop settled with the sink low and G far from VDD. At K = 20 mV the sink carried 7.6 mA with G 1.5 V below VDD, and at K = 10 mV it carried 4.7 mA (DC sweep of the forced cathode on the core blocks, fast corner, schematic, run outside the benches).

## Cause
The sense cascode needs only about 0.37 V of gate at ff and 85 C with K near ground. The folded cascode's fold nodes sat at 0.64 V, because the sinks ran at 0.47 V of overdrive and the cascode lift was 0.22 V, so the NMOS output cascode left saturation once its gate fell below about 0.65 V and the equalizer lost its gain.

## Fix
The fold sinks were widened to W/L 10 (Vov near 0.15 V), the output cascodes to W/L 40 in weak inversion, and the lift cut to about 0.08 V. The fold nodes now sit at 0.2 V to 0.3 V, and the sense cascode was halved to W/L 500 for 30 mV more gate. SD now stays within 0.6 mV of K down to K = 20 mV, and the sink holds 10.0 mA down to K = 40 mV (same DC sweep, fast corner, schematic).

The first resizing (sinks W/L 20 at L = 8, cascodes W/L 40 at L = 2) brought pm_equalizer at the slow corner from 66.6 deg to 37.5 deg (stability bench, slow, schematic), because the larger fold-node capacitance moved the fold pole toward the 7 MHz crossover. The sinks at L = 4 and the cascodes at L = 1 restored 68.4 deg (stability bench, slow, schematic).
