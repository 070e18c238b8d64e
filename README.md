# CINDR

CINDR is a low-side LED current sink for the optical front end of a wearable pulse oximeter, built in SKY130 with the 5 V devices (`g5v0d10v5`) on every node that sees the supply or the cathode. It sinks 10 mA or 50 mA, chosen by one range pin, with no trim. A power NFET of 1000 unit cells carries the LED current and one more unit of the same cell, the senseFET, carries a thousandth of it. An equalizer holds the senseFET's drain at the cathode voltage, and a single-stage regulation amplifier compares the sensed current with the scaled 10 uA reference and drives the shared gate, whose own capacitance is the only compensation. A detector flags loss of regulation when the gate nears the supply, and a SystemVerilog fault timer latches the sink off after eight clock periods of it. A supply monitor holds the sink off until VDD can run the loop and through a short hold after each dip. With EN low the sink idles in standby, and with IREF removed as well it sleeps.

![CINDR block diagram](doc/block_diagram.png)

## 1. Results

The table below gives the standing in the `.ci/run` of a clean clone of commit 49d616f, on 2026-12-21: SIGNOFF OPEN for the sink, with 52 of its 53 items passing and the one miss, `recovery_peak`, listed in `signoff/pending`, SIGNOFF PASS for the array, and every planted fault caught, in 24.9 minutes of wall time. The transistor figures come from the schematic blocks, with the drawn array's reduced extraction in place wherever a bench holds the array.

| Part | Standing | Datasheet section |
|---|---|---|
| Sink on transistors (function, accuracy, compliance, stability, settling, unpowered, quiescent) | every row met at each corner where it is judged, the 10 mA stretch row of 3 % missed at every corner | 5.1 |
| Rows of the design review, DR1 to DR14 | every row met but `recovery_peak`, which stays in `signoff/pending`, and the 10 mA sigma stretch row, missed at slow | 5.2 |
| Rows of the review of the later changes, DR15 to DR20 (standby, sleep, wake-up, recovery on both ranges, VDD dips, trickle trip) | every row met at every corner | 5.2 |
| Real-number model against the transistors | model_agreement met | 5.1, 8 |
| Fault timer: self-checking bench, reset test, stock OpenROAD flow | met | 5.1, 7 |
| Drawn array: DRC, LVS and array_ratio on the extraction | met | 9 |
| Planted faults (two in circuits, one of them moving a figure of the model, one in the layout, one in the logic) | each caught | 10 |

The datasheet, `doc/datasheet.rst`, is the reference for integrators. It gives the pins and modes, the operating conditions, every row of the specification with its limit and its figure at each corner, where each figure comes from (model, schematic or extracted array) and the run that made it, the typical curves, the fault timer and its implementation, the real-number model and its parameters at each corner, the drawn array, the planted faults, and what was run and what was not. The design review record, `doc/design_review.rst`, gives every finding of the reviews with its fix and the rows that cover it. DR21, the settling margin at a crossed corner and the 10 mA range's supply sensitivity, stays open. The datasheet's section 5.2 also lists what no row judges, among them the sink's peak while the LED supply returns after a sag.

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
