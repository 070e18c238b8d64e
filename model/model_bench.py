#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  Model parameters from block runs, and its agreement
# ---------------------------------------------------------------------------
"""Runs the parameter decks on the corner's blocks, writes the model's
parameters, runs the model in Icarus on the function bench's stimulus,
simulates the transistor function bench beside it, and prints the figures
as 'name = value' lines. Exits non-zero when any run or figure fails."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post  # noqa: E402
from post import BenchDataError  # noqa: E402

SETTING_LOW = 10e-3
SETTING_HIGH = 50e-3
CATHODE_NOMINAL = 1.0
STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__and2b_2")


# ---------------------------------------------------------------------------
# Parameter figures
# ---------------------------------------------------------------------------

def ascending(x, *columns):
    """Sort a sweep and its columns by x."""
    order = np.argsort(x)
    return (x[order],) + tuple(column[order] for column in columns)


def regulated_fit(cathode, isink, setting, low, high):
    """Error at the nominal cathode against the setting, and the relative
    slope per volt of a straight line through the regulated span."""
    cathode, isink = ascending(cathode, isink)
    reach = 1e-6 * (high - low)
    if cathode[0] > low + reach or cathode[-1] < high - reach or not low < CATHODE_NOMINAL < high:
        raise BenchDataError("sweep does not span the regulated range")
    nominal = float(np.interp(CATHODE_NOMINAL, cathode, isink))
    if nominal <= 0.0:
        raise BenchDataError("no sink current at the nominal cathode")
    span = (cathode >= low) & (cathode <= high)
    if np.count_nonzero(span) < 3:
        raise BenchDataError("too few points in the regulated range")
    gradient = np.polyfit(cathode[span], isink[span], 1)[0]
    return nominal / setting - 1.0, gradient / nominal


def gate_drop(below):
    """Least headroom from the gate to VDD over a sweep: the amplifier's top."""
    if len(below) == 0:
        raise BenchDataError("empty sweep")
    return float(np.min(below))


def lor_cathode(cathode, lor):
    """Highest cathode voltage at which LOR is high, or 0 if it never is."""
    cathode, lor = ascending(cathode, lor)
    level = post.logic_level(lor) if np.max(lor) >= 0.5 else None
    if level is None:
        return 0.0
    high = cathode[lor > level]
    return float(np.max(high))


def square_law(gate, drain, low, high):
    """Beta and threshold of a square law through the gate voltages that
    carry the currents low and high."""
    gate, drain = ascending(gate, drain)
    if not low < high or drain[0] > low or drain[-1] < high:
        raise BenchDataError("gate sweep does not reach both currents")
    if np.any(np.diff(drain) < 0):
        raise BenchDataError("drain current falls as the gate rises")
    gate_low = float(np.interp(low, drain, gate))
    gate_high = float(np.interp(high, drain, gate))
    root_gain = (math.sqrt(high) - math.sqrt(low)) / (gate_high - gate_low)
    threshold = gate_low - math.sqrt(low) / root_gain
    return 2.0 * root_gain ** 2, threshold


def crossing(time, signal, level, start, rising=True):
    """First time after start at which the signal crosses the level."""
    times = [edge for edge in post.edges(time, signal, level, rising) if edge >= start]
    if not times:
        raise BenchDataError(f"signal never crosses {level:g} after {start:g} s")
    return times[0]


def step_figures(time, isink, gate, release, settle_from, settle_to):
    """Release delay, gate slew, loop time constant and clamp time constant
    of one release and clamp of the core."""
    level = post.logic_level(release)
    on = crossing(time, release, level, 0.0, rising=True)
    off = crossing(time, release, level, on, rising=False)
    if not on < settle_from < settle_to <= off:
        raise BenchDataError("settling window outside the release")
    final_current = post.window_mean(time, isink, settle_from, settle_to)
    final_gate = post.window_mean(time, gate, settle_from, settle_to)
    if final_current <= 0.0 or final_gate <= 0.0:
        raise BenchDataError("no settled current or gate")

    gate_20 = crossing(time, gate, 0.2 * final_gate, on)
    gate_60 = crossing(time, gate, 0.6 * final_gate, on)
    slew = 0.4 * final_gate / (gate_60 - gate_20)
    delay = max(0.0, gate_20 - on - 0.2 * final_gate / slew)

    current_90 = crossing(time, isink, 0.90 * final_current, on)
    current_98 = crossing(time, isink, 0.98 * final_current, on)
    tau = (current_98 - current_90) / math.log(5.0)

    gate_at_off = float(np.interp(off, time, gate))
    tau_off = crossing(time, gate, gate_at_off / math.e, off, rising=False) - off
    return {"delay": delay, "slew": slew, "tau": tau, "tau_off": tau_off}


def monitor_thresholds(vdd, nok):
    """VDD where NOK falls on the rising ramp, and where it rises again on
    the falling ramp."""
    level = post.logic_level(nok)
    if nok[0] < level:
        raise BenchDataError("NOK is low at the bottom of the ramp")
    index = np.arange(len(nok), dtype=float)
    falls = post.edges(index, nok, level, rising=False)
    if not falls:
        raise BenchDataError("NOK never falls")
    rises = [rise for rise in post.edges(index, nok, level, rising=True) if rise > falls[0]]
    if not rises:
        raise BenchDataError("NOK never rises again")
    return float(np.interp(falls[0], index, vdd)), float(np.interp(rises[0], index, vdd))


def settled_currents(time, isink, enable, window=2e-6):
    """Mean sink current over the last window of each enable pulse."""
    return [mean for _, mean in post.settled_means(time, isink, enable, window)]


def settle_times(time, isink, enable, tolerance=0.05, window=2e-6):
    """Time from each enable edge until the current stays within tolerance
    of its own settled value up to the end of the pulse."""
    times = []
    for rise, fall in post.enable_pulses(time, enable):
        inside = (time >= rise) & (time <= fall)
        settled = post.window_mean(time, isink, fall - window, fall)
        times.append(post.settle_time(time[inside], isink[inside], rise, settled, tolerance))
    return times


def agreement(model, transistors):
    """Signed difference of each pulse's settled current in percent of the
    transistors', and the worst magnitude."""
    if len(model) != len(transistors) or not model:
        raise BenchDataError("model and transistors have different pulses")
    differences = []
    for modelled, simulated in zip(model, transistors):
        if simulated <= 0.0:
            raise BenchDataError("no transistor sink current")
        differences.append((modelled / simulated - 1.0) * 100.0)
    return differences, max(abs(value) for value in differences)


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def standard_cells(library, names):
    """The named subcircuits of the kit's standard-cell netlist."""
    if not os.path.isfile(library):
        raise BenchDataError(f"missing standard-cell netlist {library}")
    found = {}
    lines = open(library).read().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in names:
            end = next(j for j in range(index, len(lines)) if lines[j].lower().startswith(".ends"))
            found[fields[1]] = "\n".join(lines[index:end + 1])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchDataError(f"standard cells not found: {', '.join(missing)}")
    return "\n\n".join(found[name] for name in names) + "\n"


def inline(text):
    """Text with $ROOT resolved and each project include inlined."""
    lines = []
    for line in text.replace("$ROOT", ROOT).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(ROOT):
            if not os.path.isfile(fields[1]):
                raise BenchDataError(f"missing include {fields[1]}")
            lines.append(inline(open(fields[1]).read()))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, folder, includes):
    """A runnable copy of a deck: its title, the corner's header and cells,
    then its body with the project's includes inlined."""
    text = open(deck).read()
    title, body = text.split("\n", 1)
    head = "\n".join(f".include {path}" for path in includes)
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n{head}\n{inline(body)}\n")
    return path


def run_deck(path, folder):
    """Run one deck in ngspice; a non-zero exit or an error line fails."""
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchDataError(f"ngspice failed on {os.path.basename(path)}, see {log}")
    return log


def write_params(folder, params, vdd, vlogic):
    """The model's parameters for this corner, as a header for the benches."""
    lines = [f"    .{name:<12} ({value:.6e})" for name, value in params.items()]
    with open(os.path.join(folder, "cindr_model_params.svh"), "w") as handle:
        handle.write("// Written by model_bench.py for corner "
                     f"{os.environ.get('SIGNOFF_CORNER', 'unknown')}\n")
        handle.write("`define CINDR_MODEL_PARAMS \\\n" + ", \\\n".join(lines) + "\n")
        handle.write(f"`define CINDR_VDD {vdd:.6f}\n`define CINDR_VLOGIC {vlogic:.6f}\n")


def run_icarus(folder, bench, output, columns, defines=()):
    """Compile and run one model bench in Icarus, and read what it wrote."""
    sources = [os.path.join(ROOT, name) for name in
               ("model/cindr_model.sv", "rtl/cindr_timer.sv", f"model/{bench}.sv")]
    binary = os.path.join(folder, f"{bench}.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + list(defines) + sources,
                   cwd=folder, check=True)
    subprocess.run(["vvp", "-n", binary], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    path = os.path.join(folder, output)
    try:
        data = np.loadtxt(path, ndmin=2, usecols=columns)
    except (OSError, ValueError):
        raise BenchDataError(f"missing or unparsed {path}") from None
    if data.shape[1] != len(columns) or len(data) < 100 or not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: garbled model output")
    return data


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    cells = os.path.join(folder, "standard_cells.spice")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "spice", "sky130_fd_sc_hd.spice")
    with open(cells, "w") as handle:
        handle.write(standard_cells(library, STANDARD_CELLS))
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells]

    decks = [os.path.join(ROOT, "benches", "function.sp")] + [
        os.path.join(ROOT, "model", "decks", name)
        for name in ("core_sweep.sp", "core_step.sp", "array_dc.sp", "uvlo_ramp.sp")
    ] + [os.path.join(ROOT, "benches", "detect.sp")]
    paths = [compose(deck, folder, includes) for deck in decks]
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda path: run_deck(path, folder), paths))

    def data(name, columns):
        return post.read_wrdata(os.path.join(folder, name), columns)

    # Regulated current and amplifier top
    params = {}
    lor_points = {}
    for suffix, setting, key in (("low", SETTING_LOW, "LOW"), ("high", SETTING_HIGH, "HIGH")):
        _, sweep = data(f"core_sweep_{suffix}.dat", ["isink", "k", "below", "lor"])
        error, slope = regulated_fit(sweep["k"], sweep["isink"], setting, 0.4, vdd - 1.5)
        params[f"ERROR_{key}"] = error
        params[f"SLOPE_{key}"] = slope
        params[f"GATE_DROP_{key}"] = gate_drop(sweep["below"])
        lor_points[suffix] = lor_cathode(sweep["k"], sweep["lor"])
    params["GATE_DROP"] = min(params.pop("GATE_DROP_LOW"), params.pop("GATE_DROP_HIGH"))

    # Power FET
    gate, array = data("array_dc.dat", ["idrain"])
    params["BETA"], params["VTH"] = square_law(gate, array["idrain"], SETTING_LOW, SETTING_HIGH)

    # Release and clamp
    steps = {}
    for suffix in ("low", "high"):
        time, step = data(f"core_step_{suffix}.dat", ["isink", "gate", "rel"])
        steps[suffix] = step_figures(time, step["isink"], step["gate"], step["rel"], 7e-6, 8e-6)
    params["SLEW_LOW"] = steps["low"]["slew"]
    params["SLEW_HIGH"] = steps["high"]["slew"]
    params["DELAY"] = max(steps["low"]["delay"], steps["high"]["delay"])
    params["TAU_LOW"] = steps["low"]["tau"]
    params["TAU_HIGH"] = steps["high"]["tau"]
    params["TAU_OFF"] = max(steps["low"]["tau_off"], steps["high"]["tau_off"])

    # Detector and supply monitor
    _, detect = data("detect.dat", ["below", "lor"])
    params["TRIP"], _ = post.trip_points(detect["below"], detect["lor"])
    _, monitor = data("uvlo_ramp.dat", ["vdd", "nok"])
    params["VDD_ON"], params["VDD_OFF"] = monitor_thresholds(monitor["vdd"], monitor["nok"])

    # Model on the function stimulus and over the cathode
    write_params(folder, params, vdd, vlogic)
    model = run_icarus(folder, "function_tb", "model.dat", (0, 1, 2, 3))
    model_lor = {}
    for suffix, high in (("low", 0), ("high", 1)):
        sweep = run_icarus(folder, "sweep_tb", f"model_sweep_{suffix}.dat", (0, 1, 2),
                           [f"-Psweep_tb.RANGE_HIGH={high}"])
        model_lor[suffix] = lor_cathode(sweep[:, 0], sweep[:, 2] * 1.8)

    # Model against transistors
    time, function = data("function.dat", ["isink", "en", "range", "k"])
    simulated = settled_currents(time, function["isink"], function["en"])
    modelled = settled_currents(model[:, 0], model[:, 1], model[:, 2])
    differences, worst = agreement(modelled, simulated)
    model_settle = settle_times(model[:, 0], model[:, 1], model[:, 2])
    transistor_settle = settle_times(time, function["isink"], function["en"])

    for index, (model_a, transistor_a, difference) in enumerate(
            zip(modelled, simulated, differences), 1):
        print(f"pulse{index}_model_ma = {model_a * 1e3:.4f}")
        print(f"pulse{index}_transistor_ma = {transistor_a * 1e3:.4f}")
        print(f"pulse{index}_diff_pct = {difference:.4f}")
        print(f"pulse{index}_settle_model_us = {model_settle[index - 1] * 1e6:.3f}")
        print(f"pulse{index}_settle_transistor_us = {transistor_settle[index - 1] * 1e6:.3f}")
    print(f"err_pct = {worst:.4f}")

    print(f"error_10ma_pct = {params['ERROR_LOW'] * 100:.4f}")
    print(f"error_50ma_pct = {params['ERROR_HIGH'] * 100:.4f}")
    print(f"slope_10ma_pct_per_v = {params['SLOPE_LOW'] * 100:.4f}")
    print(f"slope_50ma_pct_per_v = {params['SLOPE_HIGH'] * 100:.4f}")
    print(f"beta_ma_per_v2 = {params['BETA'] * 1e3:.3f}")
    print(f"vth_v = {params['VTH']:.4f}")
    print(f"gate_drop_mv = {params['GATE_DROP'] * 1e3:.2f}")
    print(f"slew_10ma_v_per_us = {params['SLEW_LOW'] * 1e-6:.4f}")
    print(f"slew_50ma_v_per_us = {params['SLEW_HIGH'] * 1e-6:.4f}")
    print(f"delay_ns = {params['DELAY'] * 1e9:.2f}")
    print(f"tau_10ma_ns = {params['TAU_LOW'] * 1e9:.2f}")
    print(f"tau_50ma_ns = {params['TAU_HIGH'] * 1e9:.2f}")
    print(f"tau_off_ns = {params['TAU_OFF'] * 1e9:.2f}")
    print(f"trip_mv = {params['TRIP'] * 1e3:.2f}")
    print(f"vdd_on_v = {params['VDD_ON']:.4f}")
    print(f"vdd_off_v = {params['VDD_OFF']:.4f}")
    print(f"lor_cathode_10ma_v = {lor_points['low']:.4f}")
    print(f"lor_cathode_50ma_v = {lor_points['high']:.4f}")
    print(f"model_lor_cathode_10ma_v = {model_lor['low']:.4f}")
    print(f"model_lor_cathode_50ma_v = {model_lor['high']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchDataError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
