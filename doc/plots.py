#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  Datasheet curves and block diagram of CINDR
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post  # noqa: E402
from post import BenchDataError  # noqa: E402

LIMITS       = os.path.join(ROOT, "signoff", "cindr.limits.toml")
CORNERS      = ("tt", "slow", "fast")
COLOURS      = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
DPI          = 100
SWEEPS       = {"10ma": post.SETTINGS_A[0], "50ma": post.SETTINGS_A[1]}
SOURCE_NOTE  = "Transistor-level schematic with the reduced extraction of the drawn array."

ENABLE_PULSES = {"10ma_k10_1u": "10 mA", "50ma_k10_1u": "50 mA"}
BEFORE_EDGE   = 0.5e-6
AFTER_EDGE    = 3.5e-6

LOOPS          = ("regulation", "equalizer")
BREAK_POINTS   = {"regulation": "broken at the array gate", "equalizer": "broken at the OTA output"}
REPRESENTATIVE = "range1_cathode0_1u"
RANGE_NAMES    = {"0": "10 mA", "1": "50 mA"}
CATHODE_NAMES  = {"0": "K at 0.4 V", "1": "K at VDD - 1.5 V"}
WIRING_NAMES   = {"10n": "10 nH", "1u": "1 uH"}


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchDataError(f"{path}: {error}") from None


def corner_labels(limits):
    """Legend text of each corner, from the specification's corner table."""
    labels = {}
    for corner in limits.get("corner", []):
        try:
            name, process, vdd, temp = (corner[key] for key in ("name", "process", "vdd", "temp"))
        except KeyError as error:
            raise BenchDataError(f"corner without {error}") from None
        shown = "" if process == name else f"{process}, "
        labels[name] = f"{name}: {shown}{vdd:g} V, {temp:g} \u00b0C"
    missing = [name for name in CORNERS if name not in labels]
    if missing:
        raise BenchDataError(f"no corner {', '.join(missing)} in the limits")
    return labels


def accuracy_limits(limits):
    """Error limit in percent of each sweep, from the rows accuracy_10ma and
    accuracy_50ma."""
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    found = {}
    for sweep in SWEEPS:
        row = rows.get(f"accuracy_{sweep}")
        if row is None or "max" not in row:
            raise BenchDataError(f"no limit for the row accuracy_{sweep}")
        found[sweep] = float(row["max"])
    return found


def read_sweep(path):
    """Cathode voltage and sink current of a DC sweep, in cathode order."""
    _, data = post.read_wrdata(path, ["isink", "k"])
    if len(data["k"]) < 2:
        raise BenchDataError(f"{path}: fewer than two sweep points")
    order = np.argsort(data["k"], kind="stable")
    return data["k"][order], data["isink"][order]


def named_edge(time, enable, names, wanted):
    """Rising enable edge of the pulse called wanted, the pulses being named
    in order by names."""
    pulses = post.enable_pulses(time, enable)
    if len(pulses) != len(names):
        raise BenchDataError(f"{len(pulses)} enable pulses, expected {len(names)}")
    if wanted not in names:
        raise BenchDataError(f"no pulse named {wanted}")
    return pulses[list(names).index(wanted)][0]


def edge_window(time, signal, edge, before, after):
    """The signal from before ahead of an edge to after it, with time counted
    from the edge."""
    if edge - before < time[0] or edge + after > time[-1]:
        raise BenchDataError("the record does not cover the window around the edge")
    inside = (time >= edge - before) & (time <= edge + after)
    if np.count_nonzero(inside) < 2:
        raise BenchDataError("too few points in the window around the edge")
    return time[inside] - edge, signal[inside]


def loop_response(stem):
    """Frequency and loop gain from the two injection files of one case."""
    frequency, voltages = post.read_complex(stem + "_v.dat", ["vx", "vy"])
    current_frequency, currents = post.read_complex(stem + "_i.dat", ["iz"])
    if not np.array_equal(frequency, current_frequency):
        raise BenchDataError(f"{stem}: the two injections differ in frequency")
    return frequency, post.loop_gain(voltages["vx"], voltages["vy"], currents["iz"])


def worst_case(margins):
    """Name of the case with the smallest phase margin."""
    if not margins:
        raise BenchDataError("no phase margin to compare")
    return min(margins, key=margins.get)


def case_label(case):
    """Legend text of a stability case such as range1_cathode0_1u."""
    try:
        range_part, cathode_part, wiring = case.split("_")
        text = [RANGE_NAMES[range_part.removeprefix("range")],
                CATHODE_NAMES[cathode_part.removeprefix("cathode")],
                WIRING_NAMES[wiring]]
    except (ValueError, KeyError):
        raise BenchDataError(f"unknown stability case {case}") from None
    return ", ".join(text)


def bench_folder(runs, bench, corner):
    folder = os.path.join(runs, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise BenchDataError(f"missing run folder {folder}")
    return folder


def read_model_sweep(path):
    """Cathode voltage and sink current of the model's cathode sweep."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2, usecols=(0, 1))
    except ValueError:
        raise BenchDataError(f"{path}: unparsed line") from None
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: garbled model sweep")
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def pyplot():
    # matplotlib lives only in the plots environment under build/, and the
    # tests import this file from the plain interpreter, so it is loaded here.
    try:
        import matplotlib
    except ImportError:
        raise BenchDataError("matplotlib is missing: run make plots, which installs it under build/") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 8})
    return plt


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def note(figure, text):
    figure.text(0.5, 0.01, text + "\n" + SOURCE_NOTE, ha="center", va="bottom", fontsize=8, color="0.3",
                linespacing=1.4)


def plot_compliance(runs, path):
    limits = read_limits()
    labels, allowed = corner_labels(limits), accuracy_limits(limits)
    curves = {}
    for sweep in SWEEPS:
        for corner in CORNERS:
            folder = bench_folder(runs, "accuracy", corner)
            curves[sweep, corner] = read_sweep(os.path.join(folder, f"accuracy_{sweep}.dat"))

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for axis, (sweep, setting) in zip(axes, SWEEPS.items()):
        for corner in CORNERS:
            cathode, current = curves[sweep, corner]
            axis.plot(cathode, current * 1e3, color=COLOURS[corner], marker=".", label=labels[corner])
        share = allowed[sweep] / 100
        for sign in (-1, 1):
            axis.axhline(setting * 1e3 * (1 + sign * share), color="0.5", linestyle="--", linewidth=0.8,
                         label=f"\u00b1{allowed[sweep]:g} % limit" if sign > 0 else None)
        axis.set_ylim(setting * 1e3 * (1 - 1.5 * share), setting * 1e3 * (1 + 1.5 * share))
        axis.set_title(f"{setting * 1e3:g} mA range")
        axis.set_xlabel("Cathode voltage V(K) (V)")
        axis.set_ylabel("Sink current (mA)")
        axis.legend(loc="lower right")
    figure.suptitle("Sink current against cathode voltage, corners tt, slow and fast")
    note(figure, "Accuracy testbench, DC sweep of K from 0.4 V to VDD - 1.5 V at each corner, no mismatch.")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path)
    plt.close(figure)


def plot_enable(runs, path):
    labels = corner_labels(read_limits())
    windows = {}
    for corner in CORNERS:
        folder = bench_folder(runs, "settling", corner)
        time, data = post.read_wrdata(os.path.join(folder, "settling.dat"), ["isink", "en", "range", "k", "kset"])
        for pulse in ENABLE_PULSES:
            edge = named_edge(time, data["en"], post.SETTLING_PULSES, pulse)
            windows[pulse, corner] = edge_window(time, data["isink"], edge, BEFORE_EDGE, AFTER_EDGE)

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for axis, (pulse, setting_name) in zip(axes, ENABLE_PULSES.items()):
        for corner in CORNERS:
            offset, current = windows[pulse, corner]
            axis.plot(offset * 1e6, current * 1e3, color=COLOURS[corner], linewidth=1.2, label=labels[corner])
        axis.axvline(0, color="0.5", linestyle=":", linewidth=0.8)
        axis.set_title(f"{setting_name} range")
        axis.set_xlabel("Time from the EN edge (us)")
        axis.set_ylabel("Sink current (mA)")
        axis.set_xlim(-BEFORE_EDGE * 1e6, AFTER_EDGE * 1e6)
        axis.legend(loc="lower right")
    figure.suptitle("Sink current after the enable edge, corners tt, slow and fast")
    note(figure, "Settling testbench, cathode settling at 1.0 V, 1 uH wiring, RANGE set 1 us before the edge.")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path)
    plt.close(figure)


def plot_model(runs, path):
    folder = bench_folder(runs, "model", "tt")
    time, function = post.read_wrdata(os.path.join(folder, "function.dat"), ["isink", "en", "range", "k"])
    model = read_model_sweep(os.path.join(folder, "model.dat"))
    model_time, model_current = model
    sweeps = {}
    for suffix in ("low", "high"):
        _, sweep = post.read_wrdata(os.path.join(folder, f"core_sweep_{suffix}.dat"),
                                    ["isink", "k", "below", "lor"])
        sweeps[suffix] = (sweep["k"], sweep["isink"],
                          read_model_sweep(os.path.join(folder, f"model_sweep_{suffix}.dat")))
    pulses = post.enable_pulses(time, function["en"])

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    axis = axes[0]
    for (rise, _), name, colour in zip(pulses, ("10 mA", "50 mA"), ("tab:blue", "tab:red")):
        shown = (time >= rise - BEFORE_EDGE) & (time <= rise + AFTER_EDGE)
        axis.plot((time[shown] - rise) * 1e6, function["isink"][shown] * 1e3, color=colour,
                  label=f"{name}, transistors")
        shown = (model_time >= rise - BEFORE_EDGE) & (model_time <= rise + AFTER_EDGE)
        axis.plot((model_time[shown] - rise) * 1e6, model_current[shown] * 1e3, color=colour,
                  linestyle="--", label=f"{name}, model")
    axis.set_title("Enable step, function bench stimulus")
    axis.set_xlabel("Time from the EN edge (us)")
    axis.set_ylabel("Sink current (mA)")
    axis.legend(loc="lower right")

    axis = axes[1]
    for suffix, name, colour in (("low", "10 mA", "tab:blue"), ("high", "50 mA", "tab:red")):
        cathode, current, (model_cathode, model_sink) = sweeps[suffix]
        shown = cathode <= 0.6
        axis.plot(cathode[shown], current[shown] * 1e3, color=colour, marker=".", label=f"{name}, core")
        shown = model_cathode <= 0.6
        axis.plot(model_cathode[shown], model_sink[shown] * 1e3, color=colour, linestyle="--",
                  label=f"{name}, model")
    axis.axvline(0.4, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_title("Below compliance, cathode swept")
    axis.set_xlabel("Cathode voltage V(K) (V)")
    axis.set_ylabel("Sink current (mA)")
    axis.legend(loc="lower right")
    figure.suptitle("Real-number model against the transistors, tt corner")
    note(figure, "Model bench at tt: function bench and the core's cathode sweep on transistors, model in Icarus.")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path)
    plt.close(figure)


def plot_loop_gain(runs, path):
    folder = bench_folder(runs, "stability", "tt")
    responses, shown = {}, {}
    for loop in LOOPS:
        margins = {}
        for case in post.STABILITY_CASES:
            frequency, gain = loop_response(os.path.join(folder, f"stability_{loop}_{case}"))
            responses[loop, case] = frequency, gain
            margins[case] = post.phase_margin(frequency, gain)
        if REPRESENTATIVE not in margins:
            raise BenchDataError(f"no stability case {REPRESENTATIVE}")
        worst = worst_case(margins)
        shown[loop] = [(REPRESENTATIVE, margins[REPRESENTATIVE], "worst" if worst == REPRESENTATIVE else "")]
        if worst != REPRESENTATIVE:
            shown[loop].append((worst, margins[worst], "worst"))

    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), sharex=True)
    for column, loop in enumerate(LOOPS):
        magnitude_axis, phase_axis = axes[0, column], axes[1, column]
        for style, (case, margin, tag) in zip(("-", "--"), shown[loop]):
            frequency, gain = responses[loop, case]
            label = f"{case_label(case)}, PM {margin:.1f}\u00b0" + (f" ({tag})" if tag else "")
            magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), linestyle=style, label=label)
            phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linestyle=style, label=label)
        magnitude_axis.axhline(0, color="0.5", linewidth=0.8)
        phase_axis.axhline(-180, color="0.5", linewidth=0.8)
        magnitude_axis.set_title(f"{loop.capitalize()} loop, {BREAK_POINTS[loop]}")
        magnitude_axis.set_ylabel("Loop gain (dB)")
        phase_axis.set_ylabel("Phase (deg)")
        phase_axis.set_xlabel("Frequency (Hz)")
        phase_axis.set_ylim(-360, 0)
        phase_axis.set_yticks(range(-360, 1, 90))
        phase_axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.25))
    figure.suptitle("Loop gain of the regulation and equalizer loops, tt corner")
    note(figure, "Stability testbench, double injection, each loop broken in turn with the other closed.")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Block diagram
# ---------------------------------------------------------------------------

BLOCKS = {
    "mirror":    ((2.4, 6.8, 3.6, 1.8), "Reference mirror", "cindr_mirror\nIREG = IREF, IRNG = 4 IREF"),
    "regota":    ((7.4, 6.8, 3.8, 1.8), "Regulation OTA", "cindr_regota\nIREF x1 or x5 by RANGE"),
    "array":     ((13.4, 6.8, 3.6, 1.8), "Power and sense array", "cindr_array\n1000 : 1"),
    "equalizer": ((13.4, 9.6, 3.6, 1.8), "Equalizer", "cindr_equalizer\nsense cascode, SD held at K"),
    "pulldown":  ((7.4, 4.7, 3.8, 1.4), "Pull-down and clamp", "cindr_pulldown, on G"),
    "detect":    ((13.1, 4.7, 4.2, 1.4), "Loss-of-regulation detector", "cindr_detect, level shifter"),
    "timer":     ((7.4, 1.0, 3.8, 2.0), "Fault timer", "cindr_timer (RTL)\nfault after 8 clocks of LOR\nrel = EN and not fault"),
    "release":   ((12.6, 1.5, 2.4, 1.1), "Release gate", "rel and not NOK"),
    "uvlo":      ((15.8, 1.5, 2.6, 1.1), "Supply monitor", "cindr_uvlo"),
}


def draw_block(axis, place, title, detail):
    from matplotlib.patches import FancyBboxPatch
    x, y, width, height = place
    axis.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.02,rounding_size=0.12",
                                  facecolor="#eef3fb", edgecolor="#1f3b6e", linewidth=1.4))
    axis.text(x + width / 2, y + height - 0.3, title, ha="center", va="top", fontsize=9.5, fontweight="bold")
    axis.text(x + width / 2, y + height - 0.75, detail, ha="center", va="top", fontsize=8.5,
              linespacing=1.3, color="0.15")


def draw_wire(axis, points, label=None, at=None, arrow=True, **text):
    xs, ys = zip(*points)
    axis.plot(xs[:-1] if arrow else xs, ys[:-1] if arrow else ys, color="black", linewidth=1.2)
    if arrow:
        axis.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops={"arrowstyle": "-|>", "color": "black", "linewidth": 1.2, "shrinkA": 0, "shrinkB": 0})
    if label:
        axis.text(*at, label, **{"fontsize": 9, **text})


def draw_pin(axis, x, y, name, side):
    axis.plot([x], [y], marker="s", markersize=7, color="#b03020")
    offset = {"left": (-0.25, 0, "right", "center"), "right": (0.25, 0, "left", "center"),
              "top": (0, 0.2, "center", "bottom")}[side]
    axis.text(x + offset[0], y + offset[1], name, ha=offset[2], va=offset[3], fontsize=10,
              fontweight="bold", color="#b03020")


def draw_block_diagram(path):
    from matplotlib.patches import Rectangle
    plt = pyplot()
    figure = plt.figure(figsize=(11, 7.2))
    axis = figure.add_axes((0, 0, 1, 1))
    axis.set_xlim(-0.6, 20.2)
    axis.set_ylim(-1.3, 13.2)
    axis.set_axis_off()

    # outlines
    axis.add_patch(Rectangle((1.0, 0.3), 18.0, 12.2, fill=False, edgecolor="0.4", linewidth=1.0))
    axis.text(1.15, 12.35, "cindr", fontsize=10, fontstyle="italic", va="top", color="0.35")
    axis.add_patch(Rectangle((1.8, 4.3), 16.8, 7.7, fill=False, edgecolor="0.55", linewidth=1.0, linestyle="--"))
    axis.text(1.95, 11.85, "cindr_core", fontsize=9, fontstyle="italic", va="top", color="0.35")
    for place, title, detail in BLOCKS.values():
        draw_block(axis, place, title, detail)

    # pins
    for name, y in (("IREF", 7.7), ("RANGE", 9.3), ("EN", 2.6), ("CLK", 2.0), ("RST_N", 1.4)):
        draw_pin(axis, 1.0, y, name, "left")
    draw_pin(axis, 19.0, 9.1, "K", "right")
    draw_pin(axis, 19.0, 0.7, "FAULT", "right")
    draw_pin(axis, 4.0, 12.5, "VDD", "top")
    draw_pin(axis, 8.0, 12.5, "VDDL", "top")
    draw_pin(axis, 12.0, 12.5, "GND", "top")

    # reference and regulation loop
    draw_wire(axis, [(1.0, 7.7), (2.4, 7.7)])
    draw_wire(axis, [(6.0, 7.7), (7.4, 7.7)], "IREG\nIRNG\nIBREG", (6.7, 7.85), ha="center", va="bottom", fontsize=8)
    draw_wire(axis, [(1.0, 9.3), (8.2, 9.3), (8.2, 8.6)], "RANGE (buffered)", (4.8, 9.4), ha="center", va="bottom")
    draw_wire(axis, [(11.2, 7.7), (13.4, 7.7)], "G", (12.0, 7.8), ha="center", va="bottom", fontweight="bold")
    draw_wire(axis, [(15.2, 8.6), (15.2, 9.6)], "SD", (15.35, 9.1), va="center", fontweight="bold")
    draw_wire(axis, [(13.4, 10.5), (10.4, 10.5), (10.4, 8.6)], "A, sense current", (11.9, 10.6),
              ha="center", va="bottom")
    draw_wire(axis, [(19.0, 9.1), (18.0, 9.1)], arrow=False)
    draw_wire(axis, [(18.0, 9.1), (18.0, 7.7), (17.0, 7.7)], "drain", (17.5, 7.55), ha="center", va="top", fontsize=8)
    draw_wire(axis, [(18.0, 9.1), (18.0, 10.5), (17.0, 10.5)])
    axis.plot([18.0], [9.1], marker="o", markersize=4, color="black")

    # gate taps
    draw_wire(axis, [(12.3, 7.7), (12.3, 5.4)], arrow=False)
    axis.plot([12.3], [7.7], marker="o", markersize=4, color="black")
    draw_wire(axis, [(12.3, 5.4), (11.2, 5.4)])
    draw_wire(axis, [(12.3, 5.4), (13.1, 5.4)])

    # bias and release stubs
    for x in (3.3, 5.1):
        draw_wire(axis, [(x, 6.8), (x, 6.3)])
    axis.text(3.3, 6.2, "IBEQ", ha="center", va="top", fontsize=8)
    axis.text(5.1, 6.2, "IBDET", ha="center", va="top", fontsize=8)
    draw_wire(axis, [(14.4, 11.95), (14.4, 11.4)], "IBEQ", (14.4, 11.95), ha="center", va="bottom", fontsize=8)
    draw_wire(axis, [(16.0, 11.95), (16.0, 11.4)], "REL", (16.0, 11.95), ha="center", va="bottom", fontsize=8)
    draw_wire(axis, [(9.3, 9.3), (9.3, 8.6)], "REL", (9.3, 9.35), ha="center", va="bottom", fontsize=8)
    draw_wire(axis, [(6.6, 5.4), (7.4, 5.4)], "REL", (6.5, 5.4), ha="right", va="center", fontsize=8)
    draw_wire(axis, [(18.1, 5.4), (17.3, 5.4)], "IBDET", (17.7, 5.5), ha="center", va="bottom", fontsize=8)

    # fault logic
    draw_wire(axis, [(14.2, 4.7), (14.2, 3.7), (10.6, 3.7), (10.6, 3.0)], "LOR", (12.4, 3.8),
              ha="center", va="bottom", fontweight="bold")
    for y in (2.6, 2.0, 1.4):
        draw_wire(axis, [(1.0, y), (7.4, y)])
    axis.text(4.2, 2.65, "buffered on VDDL", ha="center", va="bottom", fontsize=8, color="0.3")
    draw_wire(axis, [(11.2, 2.05), (12.6, 2.05)], "rel", (11.9, 2.15), ha="center", va="bottom")
    draw_wire(axis, [(15.8, 2.05), (15.0, 2.05)], "NOK", (15.4, 2.15), ha="center", va="bottom", fontsize=8)
    draw_wire(axis, [(13.8, 2.6), (13.8, 3.35)], "REL", (13.95, 3.0), ha="left", va="center", fontweight="bold")
    axis.text(14.6, 3.0, "to the OTA, the equalizer\nand the pull-down", ha="left", va="center", fontsize=8)
    draw_wire(axis, [(9.3, 1.0), (9.3, 0.7), (19.0, 0.7)], "fault", (12.0, 0.8), ha="center", va="bottom")

    # supplies
    axis.text(10.0, -0.25, "VDD supplies the analog blocks and the supply monitor, VDDL the input buffers, "
              "the timer, the release gate,\nthe detector's level shifter and the supply monitor. "
              "GND is the array's source and the ground of every block.", ha="center", va="top", fontsize=8.5,
              color="0.25", linespacing=1.4)
    save(figure, path)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

PLOTS = {
    "compliance":    ("plot_compliance.png", "sink", plot_compliance),
    "enable":        ("plot_enable.png",     "sink", plot_enable),
    "loop_gain":     ("plot_loop_gain.png",  "loop", plot_loop_gain),
    "model":         ("plot_model.png",      "model", plot_model),
    "block_diagram": ("block_diagram.png",   None,   draw_block_diagram),
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draws the CINDR datasheet plots.")
    parser.add_argument("--runs", default="build/plots", help="folder of the signoff sim runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args(argv[1:])
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    try:
        for name in arguments.plots or PLOTS:
            filename, runs, draw = PLOTS[name]
            path = os.path.join(arguments.doc, filename)
            if runs is None:
                draw(path)
            else:
                draw(os.path.join(arguments.runs, runs), path)
    except BenchDataError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
