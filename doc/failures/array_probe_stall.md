# Drawn array: the whole-sink transient stalled at clock edges

## Failure
With the drawn array's reduced extraction in place of the schematic, the function bench stopped with "Timestep too small" on the cathode probe's branch, before the sink was enabled. The first stop came at 4.50 us (function bench, tt, extraction of the first layout, with the 154 shorted dummies kept as one line of m=154 mult=154). With the dummies dropped the same bench ran to the end and gave 0.52 % (function bench, tt, extraction of the first layout). After the drain plane moved to met4 it stopped again at 0.51 us (function bench, tt, extraction of the final layout).

## Cause
The extraction puts 14.4 pF between K and GND, mostly the overlap of the drain and source planes. The LED model holds 1 nF on its own side of the cathode probe, so the probe's 0 V source joins two capacitors, and before enable its current is a few nanoamperes. At a clock edge ngspice could not bring that current within the default absolute tolerance of 1 pA. Without the 14.4 pF capacitor the final layout's run finished in 55 s, and so did the full netlist with abstol at 1 nA (ngspice runs of the function bench's deck, tt, outside signoff). The dummy line was not the cause, since the run without it stalled again on the final layout.

## Fix
The configuration's ngspice options raise abstol to 1 nA. The reduction still drops transistors whose four terminals are on one net, as LVS does, because they carry no current.
