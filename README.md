# CINDR

CINDR is a low-side LED current sink for the optical front end of a wearable pulse oximeter, built in SKY130 with the 5 V devices (`g5v0d10v5`) on every node that sees the supply or the cathode. It sinks 10 mA or 50 mA, chosen by one range pin, with no trim. A power NFET of 1000 unit cells carries the LED current and one more unit of the same cell, the senseFET, carries a thousandth of it. An equalizer holds the senseFET's drain at the cathode voltage, and a single-stage regulation amplifier compares the sensed current with the scaled 10 uA reference and drives the shared gate, whose own capacitance is the only compensation. A detector flags loss of regulation when the gate nears the supply, and a SystemVerilog fault timer latches the sink off after eight clock periods of it.

## 1. Block diagram

The regulation loop runs from G through the array, the sense cascode and node A back to G. The equalizer loop runs from SD through the equalizer and the sense cascode back to SD.

```
IREF ──▶ cindr_mirror ── IREG, IRNG ──▶ cindr_regota ◀── RANGE ───┬── G ──▶ cindr_detect ── LOR ──▶ cindr_timer ──▶ FAULT
         (bias sinks IBREG IBEQ IBDET)    ▲ A                      │                                   │ release
                                          │                        │   VDD ──▶ cindr_uvlo ── NOK ──▶ and2b
                                          │                        │                                   │ REL
                                          │                        │                                   ▼
                             sense cascode ◀─ cindr_equalizer, REL │    cindr_pulldown: Rpd, foot return, clamp
                                  │ SD          ▲ K  ▲ SDS         │
K ─────────────────────────(drain)── cindr_array: 1000 power units ── G ── 1 sense unit ──(SD)── GND
```

Each block is one SPICE subcircuit in `spice/`. `cindr_core` joins the analog blocks, and `cindr` adds the kit's logic buffers, the timer and the supply monitor `cindr_uvlo`, which the architecture did not have: it holds REL low until VDD exceeds about 2.1 V, so that a VDD ramp with EN high starts the loop as a normal enable does. The timer runs inside ngspice as a Verilator model of `rtl/cindr_timer.sv` through XSPICE `d_cosim`. The array is the drawn block. `layout/cindr_array.py` draws it with `klayout.db` (`make layout`), and every bench of the sink simulates its extraction (section 3.2). The drawn array is shown below.

![The drawn power and sense array](doc/cindr_array.png)

## 2. Ports

The IP has the following ports. Logic levels are on the 1.8 V rail.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 V to 5.5 V |
| VDDL | supply | 1.8 V logic rail |
| GND | ground | power FET source, analog and logic ground |
| K | analog | LED cathode, 0.4 V to VDD - 1.5 V in regulation |
| IREF | analog input | 10 uA sourced into the pin |
| EN | logic input | sink on while high |
| RANGE | logic input | low 10 mA, high 50 mA, changed only while EN is low |
| CLK | logic input | 1 MHz |
| RST_N | logic input | active low, clears the fault latch |
| FAULT | logic output | latched loss of regulation |

## 3. Results

### 3.1 The sink

The figures below come from the `signoff run` of `.ci/run` on a clean clone of commit 02417fd, on 2026-12-21 (verdict SIGNOFF OPEN, every failure listed in `signoff/pending`). Every block is simulated from its schematic except the array, which is the reduced extraction of the drawn array (section 3.2). The corners are tt (3.6 V, 27 C), slow (ss, 2.7 V, -40 C, high R and C) and fast (ff, 5.5 V, 85 C, low R and C). The accuracy rows take 30 fixed-seed mismatch samples at each corner, and the figure is the worst sample. The table gives, for each row, its limit, the figure at each corner that was run and where it stands.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical | at most 6 % | 0.79 % |  |  | met |
| function | at most 6 % | 0.79 % | 0.63 % | 2.27 % | met |
| fault_delay | 8 to 11 clocks | 9.04 | 9.92 | 9.84 | met |
| fault_off | at most 1 uA | 0.55 uA | 0.44 uA | 0.64 uA | met |
| accuracy_10ma | at most 6 % | 3.25 % | 2.94 % | 4.47 % | met |
| accuracy_50ma | at most 6 % | 1.26 % | 2.15 % | 2.18 % | met |
| accuracy_10ma_stretch (stretch) | at most 3 % | 3.25 % | 2.94 % | 4.47 % | missed at tt and fast |
| accuracy_50ma_stretch (stretch) | at most 3 % | 1.26 % | 2.15 % | 2.18 % | met |
| compliance_droop | at most 2 % |  | 0.06 % |  | met |
| compliance_fault_low | 0 |  | 0 |  | met |
| pm_regulation | at least 40 deg | 65.8 deg | 65.5 deg | 63.3 deg | met |
| pm_equalizer | at least 40 deg | 57.1 deg | 63.8 deg | 52.9 deg | met |
| settle_time | at most 2 us | 1.47 us | 1.33 us | 1.85 us | met |
| settle_overshoot | at most 20 % | 0.17 % | 5.11 % | 0.39 % | met |
| unpowered_peak | at most 1 mA | 0.0232 mA | 0.0232 mA | 0.0239 mA | met |
| unpowered_settled | at most 1 uA |  |  | 0.018 uA | met |
| unpowered_floating_peak | at most 1 mA | 0.0222 mA | 0.0225 mA | 0.0219 mA | met |
| unpowered_gate_stress | at most 5.5 V | 0.31 V | 0.35 V | 0.27 V | met |
| quiescent | at most 350 uA | 341 uA |  |  | met |
| model_agreement | at most 1 % | | | | pending, the model is not built |
| logic_bench, logic_reset | 0 | | | | pending, the timer's bench is not built |
| flow_route and the four slack rows | 0 violations, slack at least 0 | | | | pending, the flow is not built |
| detect_trip (own, 30 samples) | at most 300 mV | 228 mV | 249 mV | 214 mV | met |
| fault_drag (own) | at most 100 us | 32.2 us | 31.2 us | 36.2 us | met |
| fault_shortfall (own) | at most 100 us | 40.5 us | 32.5 us | 57.5 us | met |
| pm_equalizer_slow_5v5 (own) | at least 40 deg |  | 65.6 deg |  | met |
| supplies_off (own) | at most 1 uA | 0.72 uA | 0.50 uA | 0.83 uA | met |
| supplies_peak (own) | at most 120 % | 104 % | 103 % | 106 % | met |
| supplies_fault (own) | 0 | 0 | 0 | 0 | met |
| powerup_off (own) | at most 1 uA | 0.66 uA | 0.42 uA | 0.83 uA | met |
| powerup_peak (own) | at most 120 % | 100 % | 99.4 % | 101 % | met |
| powerup_fault (own) | 0 | 0 | 0 | 0 | met |
| recovery_peak (own) | at most 20 % |  |  | 759 % | pending, the LED's own short current |
| recovery_back (own) | at most 5 % |  |  | 1.78 % | met |
| recovery_sag_peak (own) | at most 20 % | 0.91 % | -0.55 % | 2.08 % | met |
| recovery_sag_back (own) | at most 5 % | 0.12 % | 0.65 % | 1.19 % | met |
| recovery_fault (own) | 0 | 0 | 0 | 0 | met |
| pulldown_return (own) | at most 2 % | 0.27 % | 0.22 % | 1.30 % | met |
| pulldown_rpd (own) | at most 200 kOhm | 158 kOhm | 169 kOhm | 144 kOhm | met |
| accuracy_10ma_sigma (own, stretch) | at most 1.05 % | 0.85 % | 1.02 % | 0.75 % | met |
| accuracy_50ma_sigma (own, stretch) | at most 0.7 % | 0.47 % | 0.57 % | 0.41 % | met |

`make montecarlo` runs the accuracy bench with 300 fixed-seed mismatch samples at one corner (extracted array). Its runs, outside CI, gave the figures below; the sigma is that of the signed error, against the budgeted 1.05 % on 10 mA and 0.7 % on 50 mA.

| Corner | Commit | 10 mA worst | 10 mA sigma | 50 mA worst | 50 mA sigma |
|---|---|---|---|---|---|
| tt | 02417fd | 3.25 % | 0.85 % | 1.55 % | 0.41 % |
| slow | 02417fd | 2.94 % | 1.02 % | 2.15 % | 0.50 % |
| fast | 02417fd | 4.47 % | 0.75 % | 2.57 % | 0.36 % |

Every sample meets the 6 % limit at every corner. The 3 % stretch is missed on 10 mA by 1 sample at tt and 51 at fast, where the 10 mA range reads 2.25 % high on average over the 300 samples (0.77 % at tt).


The planted circuit fault, a reference mirror with three range units instead of four, is caught by `function_typical`. The settling bench judges thirteen enable steps: both ranges, the cathode settling at 0.41 V, 1.0 V and VDD - 1.5 V, 10 nH and 1 uH wiring, RANGE changed 1 us before every enable edge but the first, which follows an idle time. The fault bench runs on 10 nH wiring, because on 1 uH the dark LED rang with a Q near 90 at the slow corner and the run outlasted its time-out. ngspice runs with Gear integration and an absolute current tolerance of 1 nA, a thousand times below the 1 uA off-current limits, because at the default 1 pA the mixed-signal transients stalled (see the failure note on the supply ramp stalls). The off currents of the fault and supply benches are means over 0.4 us, two periods of the cathode's ringing, so that the array's drain displacement current is not counted as sink current.

One row stays open for a reason of the circuit. After a cathode short, the LED's own short-circuit current, 419 mA at fast, is stored in the 1 uH wiring and reaches the pin at release, whatever the gate does. Two rows that the earlier runs missed are now met. A 10 % shortfall on 10 mA at fast lifted the gate too slowly to reach the detector within 100 us; a held trickle in the amplifier now adds 10 uA into the gate once an error above about 3 % has lasted about 10 us, too late to touch a settling step (see the failure note on the gate pull-up). With EN high during a VDD ramp the sink overshot while VDD passed 2.2 V to 2.5 V, because the mirror's cascode charge lifted the reference and the loop started before the amplifier had headroom; the supply monitor now holds REL until VDD is up (see the failure note on the power-up overshoot). The unpowered rows first had no figure on the extracted array, because the sense drain strap's coupling to K drove the sense cascode's well junction into conduction and ngspice aborted. A grounded met3 plate over the strap removed that (see the failure note on the unpowered ramp).

The whole `.ci/run` of commit 02417fd took 23.0 minutes of wall time on this 8-core machine, with nothing else running. The sink's specification check took 14.6 minutes of it, and the array's configuration about 8.

### 3.2 The drawn array

The array is 331 um by 198 um. Its 21 rows of 55 units at a pitch of 5.92 um by 10.4 um hold the 1000 power units and the sense unit at the centre, with a ring of dummies tied to GND. The drain is a met4 plane and the source a met5 plane over met3 columns, and the sense drain leaves the centre row on its own met2 strap, under a met3 plate on GND that shields it from the drain metal. Magic extracts the array as 1155 devices (1000 power units, the sense unit and 154 shorted dummies) with 19.9 pF of wiring capacitance, 29 fF of it between SD and K, and merges nothing, so the array's own configuration simulates every unit with its own mismatch draw. The sink's benches use `layout/reduce_array.py` instead, which collapses the 1000 power units into one `m=1000 mult=1000` line and keeps every wiring capacitor. With `mult`, the kit scales the single draw by 1/sqrt(1000), the spread of the sum of 1000 independent units, so the accuracy rows keep the right statistics. The reason is run time: the function bench with 1000 separate instances ran for over 20 minutes, against about 80 s collapsed. The extraction is capacitance only, and `layout/bus_drop.py` estimates the bus drops at 50 mA as 0.37 mV on the source plane and 0.62 mV on the drain plane with a 20 um feed, so the drain misses the 0.5 mV aim of the plan unless the cathode is fed over a wider area.

The following figures come from the same CI run of commit 02417fd, on the array's own configuration (`signoff/cindr_array.toml`, extracted array, 30 samples a corner).

| Check or row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| DRC (KLayout deck and Magic's full rules) | 0 errors | 0 | | | met |
| LVS (Magic and netgen) | match | match | | | met |
| array_ratio | at most 6 % | 1.77 % | 2.15 % | 1.55 % | met |

The planted layout fault, the sense unit's drain joined to the centre row's drain patch so that it lands on K, is caught by LVS.

### 3.3 Crossed corners

`make crossed` runs each block's shortest bench at four corners that the locked set does not cross: ss at 5.5 V and -40 C, ff at 2.7 V and 85 C, and ss and ff at their own supply and temperature with the passives at the other extreme. The figures below come from its benches run outside CI (schematic blocks, extracted array): function, detect_trip and the phase margins on commit 02417fd, the pull-down and the array on commit cdfec15, which differs from 02417fd only in the mirror, which neither bench contains.

| Row | Limit | ss, 5.5 V, -40 C | ff, 2.7 V, 85 C | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|
| function | at most 6 % | 1.37 % | 0.79 % | 0.63 % | 2.21 % |
| pm_regulation | at least 40 deg | 61.7 deg | 66.9 deg | 65.5 deg | 63.4 deg |
| pm_equalizer | at least 40 deg | 65.6 deg | 51.0 deg | 50.7 deg | 65.2 deg |
| detect_trip, 30 samples | at most 300 mV | 271 mV | 196 mV | 181 mV | 293 mV |
| pulldown_return | at most 2 % | 1.30 % | 0.51 % | 0.24 % | 1.39 % |
| pulldown_rpd | at most 200 kOhm | 169 kOhm | 144 kOhm | 127 kOhm | 193 kOhm |
| array_ratio, 30 samples | at most 6 % | 2.17 % | 1.54 % | 2.15 % | 1.55 % |

Every row is met at the four crossings. The run of commit 724e98d had found two misses: the detector tripped 326 mV below VDD with ff devices and high-resistance passives, and 301 mV at ss and 5.5 V, because its threshold is a resistor times a current from the reference; and Rpd reached 202 kOhm with high-resistance passives at 85 C. The threshold resistor was shortened from about 270 kOhm to 245 kOhm and Rpd from 167 kOhm to 159 kOhm. The lowest trip, 164 mV at ss with low-resistance passives, still lets the gate reach it: the fault bench at that corner flagged the drag in 31.2 us and the 10 % shortfall in 33.5 us (run outside CI, commit cdfec15).

## 4. What was not run

The following were not run, or not in full, and stand in `signoff/pending` where the specification asks for them.

- The real-number model and its agreement row, the timer's self-checking bench, reset test and OpenROAD flow, and the planted logic and model faults are not built yet.
- The 300-sample accuracy runs (`make montecarlo`) and the crossed corners were run outside CI (sections 3.1 and 3.3).
- The changes of this work to block ports, the slew help and the block list, among them the held trickle and the supply monitor, have had no review of their own (design review record, section 4).
- A VDD ramp with EN high was run in 10 us only. The detector reads a missing VDD as loss of regulation, so a slower ramp with EN high and the clock running may latch the fault before VDD is up; that case was not judged.
- The wire resistance of the array is not extracted, and its bus drops are an estimate.

## 5. Set-up and use

The project needs these tools, all present on the `chip` machine: ngspice 45 with XSPICE and its `vlnggen` script, Verilator, GNU make, Python 3 with NumPy (pytest is installed by `.ci/run`), the EDA Python (`$PYTHON_EXE`) with the `klayout` module, Magic and netgen (called by `signoff`), and `signoff`, the sign-off command. `signoff run` is the project's sign-off, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine, the first command builds the timer model, draws and extracts the array and runs the main bench at the typical corner, and the second runs the tests:

```
make function CORNER=tt
make test
```

Every bench has a make target that runs it at one corner (`make settling CORNER=slow`). `make layout` draws the array into `build/layout/`, `make extract` extracts and reduces it, and `make plot` remakes the layout picture. `make montecarlo CORNER=tt` runs the accuracy bench with 300 mismatch samples, `make crossed` runs each block's shortest bench at the crossed corners, and `make signoff` runs the sign-off of the sink as CI does (`.ci/run` runs both configurations).

## 6. Files

The repository is laid out as follows.

| Path | Content |
|---|---|
| `spice/` | block subcircuits, one a file, with the reason for each size beside the device |
| `layout/` | array drawing, reduction of its extraction, bus drop estimate and layout picture |
| `rtl/` | fault timer and its vector-port wrapper for `d_cosim` |
| `benches/` | one ngspice deck a bench, the shared bench harness, `post.py`, which turns each bench's data into figures, and the crossed-corner configurations |
| `signoff/` | sign-off configurations of the sink and the array, the locked limits, and `pending` |
| `tests/` | tests of `post.py` and the reduction, written cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, layout picture and one note a design failure in `doc/failures/` |
