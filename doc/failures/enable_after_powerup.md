# Enable after power-up: 84 % overshoot on 50 mA

## Failure
The first enable after VDD had ramped up, on 50 mA with a 1.0 V cathode and 1 uH wiring, drove the sink to 92 mA, 184 % of the setting, before the downward slew help pulled it to 1 mA and it recovered (power-up bench, tt, extracted array). The settling bench's first pulse, in the same conditions but starting from the operating point, overshot by only 2.8 %.

## Cause
While REL is low the sense unit carries nothing, so the equalizer's loop is open and its output may rest anywhere. After the operating point it rested near 2.0 V, but after a VDD ramp it rested at 0.06 V. At enable it then needed about 0.2 us to bring the sense cascode's gate up, and during the cathode's fall from 2 V to 0.5 V SD lagged 0.4 V below K, so the sense unit reported too little and the loop drove the gate on. With 2.5 uA drawn from SD until the enable edge, the overshoot vanished (ngspice run of the power-up deck with a bench current sink on SD, tt).

## Fix
The equalizer holds its loop closed until release with a keep-alive sink of 2.5 uA on SD, from a 0.5 uA diode that REL shorts. The first enable after power-up now peaks at 103 % (power-up bench, tt, extracted array), and pm_equalizer at fast is 52.6 deg (stability bench, fast, extracted array).
