# Slow power-up: FAULT latched before VDD was up

## Failure
At slow, with the logic rail and EN high, VDD ramped over 30 us latched FAULT at 10.5 us with VDD at 0.77 V, and REL never rose. Any ramp to 2.7 V slower than about 16 us did the same (the CINDR design review, DR17). The supplies bench's power-up ramp of 10 us passed by its speed alone.

## Cause
With VDD low the detector reads the gate within its trip of VDD and sets LOR. The monitor held REL low, but the timer saw LOR and counted it as a loss of regulation.

## Fix
LOR reaches the timer through a kit and2b cell with NOK on its inverted input, so the timer's count is held clear while VDD is below the monitor and through the monitor's hold after it. The real-number model gates its LOR with its own supply_ok in the same way. The logic bench checks the model with a 200 us VDD ramp from 0 V and EN high, and with VDD at 1.2 V for 2 us and 20 us and at 0.1 V for 20 us. Against the model without the gate, 8 of its 67 checks failed, and with the gate none did (logic bench).

The supplies bench now also ramps VDD from 0.2 V over 100 us, first with EN high and then with EN low followed by an enable. With the timer's LOR input buffered as before and the new monitor in place, that bench latched FAULT at slow at 103.5 us, on the 100 us ramp with EN high and VDD at 0.39 V, and REL never rose again (the supplies deck at slow with the earlier top level, schematic with the extracted array). The make target `ramps` runs the same deck with 1 ms ramps and a largest step of 100 ns. The figures below come from the schematic with the extracted array: the supplies bench in the `.ci/run` of a clean clone of commit 49d616f, and `make ramps` at each corner on that clone.

| Run | Corner | Off current | Worst peak after a release | FAULT |
|---|---|---|---|---|
| supplies bench, 100 us ramps | tt | 0.35 uA | 100.4 % | low |
| supplies bench, 100 us ramps | slow | 0.33 uA | 103.5 % | low |
| supplies bench, 100 us ramps | fast | 0.58 uA | 104.9 % | low |
| `make ramps`, 1 ms ramps | tt | 0.35 uA | 100.4 % | low |
| `make ramps`, 1 ms ramps | slow | 0.33 uA | 104.9 % | low |
| `make ramps`, 1 ms ramps | fast | 0.58 uA | 104.9 % | low |

In the same runs at slow the sink is released at 2.62 V on the 100 us ramp and at 2.45 V on the 1 ms ramp, the monitor's rising threshold plus its 7 us hold.
