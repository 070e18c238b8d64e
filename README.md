# CINDR

CINDR is a low-side LED current sink for the optical front end of a wearable pulse oximeter, built in SKY130 with the 5 V devices (`g5v0d10v5`) on every node that sees the supply or the cathode. It sinks 10 mA or 50 mA, chosen by one range pin, with no trim. A power NFET of 1000 unit cells carries the LED current and one more unit of the same cell, the senseFET, carries a thousandth of it. An equalizer holds the senseFET's drain at the cathode voltage, and a single-stage regulation amplifier compares the sensed current with the scaled 10 uA reference and drives the shared gate, whose own capacitance is the only compensation. A detector flags loss of regulation when the gate nears the supply, and a SystemVerilog fault timer latches the sink off after eight clock periods of it. A supply monitor holds the sink off until VDD can run the loop and through a short hold after each dip. With EN low the sink idles in standby, and with IREF removed as well it sleeps. A short loss of regulation leaves the gate near the level the array needs at the compliance edge, and a drain clamp from the cathode onto the gate lets the array absorb the energy stored in the LED wiring after a short of a 1.0 V cathode, 4 us long or outlasting the fault filter. A short released at the top of compliance was seen to take the cathode past the 10.5 V drain rating, and a 15 us short of a 1.0 V cathode the gate past 5.5 V at fast (datasheet, section 2).

![CINDR block diagram](doc/block_diagram.png)

## 1. Results

The table below gives the standing in the `.ci/run` of a clean clone of commit 19105d3, on 2026-12-22: SIGNOFF OPEN for the sink, with 58 of its 60 spec items passing and the two misses, `recovery_peak` (out of reach, with its three records) and `recovery_return_peak`, listed in `signoff/pending` together with the missed settling goal, SIGNOFF PASS for the array, and every planted fault caught. The run took 26.5 minutes of wall time on 8 cores. The transistor figures come from the schematic blocks, with the drawn array's reduced extraction in place wherever a bench holds the array, and the array's own row from its extraction. Each group of rows is given by its tightest row, with the worst figure over the corners where that row is judged, the corner, the limit and the margin left.

| Group of rows | Tightest row | Worst figure | Corner | Limit | Margin |
|---|---|---|---|---|---|
| Function | function | 1.55 % | fast | at most 6 % | 4.45 % |
| Accuracy, 30 samples | accuracy_10ma | 3.86 % | fast, sample 18 | at most 6 % | 2.14 % |
| Compliance | compliance_droop | 0.021 % | slow | at most 2 % | 1.98 % |
| Stability | pm_equalizer | 53.7 deg | fast | at least 40 deg | 13.7 deg |
| Settling after enable, every supply and temperature crossing | settle_time_crossed | 1.955 us | ss, 5.5 V, -40 C | at most 2 us | 0.045 us |
| Unpowered cathode ramp | unpowered_gate_stress | 1.76 V | slow | at most 5.5 V | 3.74 V |
| Quiescent current | quiescent | 307.0 uA | tt | at most 350 uA | 43.0 uA |
| Model | model_trip | 218 mV | tt | at most 300 mV | 82 mV |
| Fault timer logic and flow | flow_hold_fast | 0.154 ns | fast Liberty corner | at least 0 ns | 0.154 ns |
| Fault path | fault_release_cathode_peak | 10.32 V | slow | at most 10.5 V | 0.18 V |
| Supplies and power-up | supplies_peak | 103.1 % | fast | at most 120 % | 16.9 % |
| VDD dips | dip_peak | 102.7 % | fast | at most 120 % | 17.3 % |
| Recovery after a short or a sag | recovery_cathode_peak | 8.28 V | fast | at most 10.5 V | 2.22 V |
| Detector and pull-down | pulldown_rpd | 169 kOhm | slow | at most 200 kOhm | 31 kOhm |
| Standby and sleep | sleep | 8.70 uA | fast | at most 10 uA | 1.3 uA |
| Held trickle, 30 samples | trickle_trip | 3.55 % | fast, sample 29 | at most 5 % | 1.45 % |
| Drawn array (its own configuration), 30 samples | array_ratio | 2.15 % | slow, sample 29 | at most 6 % | 3.85 % |

Three figures stay open in `signoff/pending`, each with its reason and best figure: `recovery_peak`, which is out of reach because the LED's own short-circuit current is stored in the wiring (382 % above the setting at fast), `recovery_return_peak`, the peak while the LED supply returns after a sag (238 % of the setting at slow against 120 %), and the project's settling target of 1.6 us (1.81 us at fast).

The datasheet, `doc/datasheet.rst`, is the reference for integrators. It gives the pins and modes, the operating conditions, every row of the specification with its limit and its figure at each corner, where each figure comes from (model, schematic or extracted array) and the run that made it, the typical curves, the fault timer and its implementation, the real-number model and its parameters at each corner, the drawn array, the planted faults, and what was run and what was not. The design review record, `doc/design_review.rst`, gives every finding of the reviews with its fix and the rows that cover it. DR21's supply sensitivity of the 10 mA range, DR22's gate level in standby, DR27 (a missing reference with EN high), DR28 (the keep-alive's match) and DR31 (cases outside the benches that the datasheet states as failing) stay open. The datasheet's section 11 lists what was not run.

## 2. Set-up and use

The project needs these tools: ngspice 45 with XSPICE and its `vlnggen` script, Verilator, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys, GNU make, Python 3 with NumPy (pytest is installed by `.ci/run`), the EDA Python (`$PYTHON_EXE`) with the `klayout` module, Magic and netgen (called by `signoff`), and `signoff`, the sign-off command. `signoff run` is the project's sign-off, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine, the first command builds the timer's Verilator model, draws and extracts the array and runs the main bench at the typical corner, and the second runs the tests:

```
make function CORNER=tt
make test
```

Every bench has a make target that runs it at one corner (`make settling CORNER=slow`), among them `make dips`, `make standby`, `make trickle` and `make detect`. `make ramps CORNER=slow` runs the supplies bench with 1 ms VDD ramps, outside CI. `make layout` draws the array into `build/layout/`, `make extract` extracts and reduces it, and `make plot` remakes the layout picture. `make montecarlo CORNER=tt` runs the accuracy bench with 300 mismatch samples, `make crossed` runs each block's shortest bench at the crossed corners, and `make signoff` runs the sign-off of the sink as CI does (`.ci/run` runs both configurations). `make logic` runs the timer's Icarus benches, `make flow` runs the timer through the stock OpenROAD flow on sky130hd, and `make model-params` runs the model bench at the three corners and prints the model's parameters. `make plots` remakes the datasheet's PNG files, model bench included, and `make plots-loop` remakes the loop-gain plot alone. Both install matplotlib from PyPI into `build/plots-venv`.

## 3. Files

The repository is laid out as follows.

| Path | Content |
|---|---|
| `spice/` | block subcircuits, one a file, with the reason for each size beside the device |
| `layout/` | array drawing, reduction of its extraction, bus drop estimate and layout picture |
| `rtl/` | fault timer and its vector-port wrapper for `d_cosim` |
| `model/` | real-number model, its bench (parameter decks, Icarus testbenches, `model_bench.py`) |
| `flow/` | stock OpenROAD flow of the timer: configuration, constraints, script and figure reader |
| `benches/` | one ngspice deck a bench, the shared bench harness, `post.py`, which turns each bench's data into figures, the crossed-corner configurations, and the timer's Icarus benches in `benches/logic/` |
| `signoff/` | sign-off configurations of the sink and the array, the locked limits, and `pending` |
| `tests/` | tests of the figure readers (benches, model, flow, plots) and the reduction, written cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, its plots and `plots.py`, design review record, and one note a design failure in `doc/failures/` |
