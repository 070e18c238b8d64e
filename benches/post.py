#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post.py  Figures from the CINDR bench data files
# ---------------------------------------------------------------------------
"""Each bench deck writes its raw vectors with ngspice's wrdata into the run
folder; this script turns them into the figures that the specification
judges and prints them as 'name = value' lines."""

import math
import os
import sys

import numpy as np


class BenchDataError(Exception):
    pass


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read a wrdata file of real vectors: (scale, value) pairs side by side.
    Returns the scale and a dict of the named value columns."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            try:
                rows.append([float(field) for field in text.split()])
            except ValueError:
                raise BenchDataError(f"{path}:{number}: unparsed line") from None
    if not rows:
        raise BenchDataError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise BenchDataError(f"{path}: ragged rows")
    if width != 2 * len(columns):
        raise BenchDataError(f"{path}: {width} fields, expected {2 * len(columns)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: value not finite")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def read_complex(path, columns):
    """Read a wrdata file of complex vectors: (scale, re, im) triples."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BenchDataError(f"{path}: unparsed line") from None
    if data.size == 0:
        raise BenchDataError(f"{path}: no data")
    if data.shape[1] != 3 * len(columns):
        raise BenchDataError(f"{path}: {data.shape[1]} fields, expected {3 * len(columns)}")
    if not np.all(np.isfinite(data)):
        raise BenchDataError(f"{path}: value not finite")
    values = {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(columns)}
    return data[:, 0].real, values


# ---------------------------------------------------------------------------
# Waveform measurements
# ---------------------------------------------------------------------------

def edges(time, signal, level, rising=True):
    """Times where the signal crosses the level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for k in index:
        span = signal[k + 1] - signal[k]
        share = (level - signal[k]) / span if span else 0.0
        found.append(time[k] + share * (time[k + 1] - time[k]))
    return found


def window_mean(time, signal, start, stop):
    """Time-weighted mean of the signal between two instants."""
    if stop <= start:
        raise BenchDataError("empty averaging window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchDataError("too few points in the averaging window")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, signal, start, target, tolerance):
    """Time after start from which the signal stays within tolerance (a share)
    of target until the end of the record."""
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise BenchDataError("no record after the start instant")
    times, values = time[after], signal[after]
    outside = np.abs(values - target) > tolerance * abs(target)
    if outside[-1]:
        raise BenchDataError("signal does not settle within the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - start)


def overshoot_pct(time, signal, start, settled):
    """Peak above the settled value after start, in percent of it."""
    after = time >= start
    if not after.any() or settled == 0:
        raise BenchDataError("no overshoot reference")
    return max(0.0, float((signal[after].max() - settled) / abs(settled) * 100))


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise BenchDataError("nothing to judge")
    return max(values, key=abs)


def peak_between(time, signal, start, stop):
    """Largest value of the signal from start to stop, both within the record."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise BenchDataError("peak window lies outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchDataError("too few points in the peak window")
    return float(max(np.max(signal[inside]), np.interp(start, time, signal), np.interp(stop, time, signal)))


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(vx_v, vy_v, iz_i):
    """Middlebrook's double injection. Run V: a series source makes
    v(y) - v(x) = 1. Run I: 1 A is injected into x and the series source
    reads current iz flowing from y to x inside it."""
    tv = -vx_v / vy_v
    into_load = -iz_i
    ti = -(into_load - 1.0) / into_load
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of |T|."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise BenchDataError("loop gain below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise BenchDataError("loop gain never crosses unity")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    share = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    margin = 180.0 + math.degrees(crossing)
    return float(((margin + 180.0) % 360.0) - 180.0)


# ---------------------------------------------------------------------------
# Netlist and raw files
# ---------------------------------------------------------------------------

def spice_lines(text):
    """Logical lines of a SPICE file: comments dropped, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchDataError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(texts):
    """Subcircuit name -> (ports, body lines), from several SPICE texts."""
    cells, current = {}, None
    for text in texts:
        for line in spice_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise BenchDataError(f"nested subcircuit in {current}")
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                cells[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise BenchDataError(".ends without .subckt")
                current = None
            elif current is not None:
                cells[current][1].append(line)
    if current is not None:
        raise BenchDataError(f"subcircuit {current} has no .ends")
    return cells


def flat_mosfets(cells, top, instance, nets):
    """(path, d, g, s, b, model) of every kit MOSFET below an instance, with
    ngspice's hierarchical node names."""
    if top not in cells:
        raise BenchDataError(f"subcircuit {top} not found")
    ports, body = cells[top]
    if len(ports) != len(nets):
        raise BenchDataError(f"{instance}: {len(nets)} nets for {len(ports)} ports of {top}")
    local = dict(zip(ports, nets))

    def net(name):
        name = name.lower()
        if name == "0" or name == "gnd!":
            return "0"
        return local.get(name, f"{instance}.{name}")

    found = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise BenchDataError(f"unparsed instance line: {line}")
        model, terminals = positional[-1].lower(), positional[:-1]
        path = f"{instance}.{words[0].lower()}"
        if model.startswith("sky130_fd_pr__") and "fet" in model:
            if len(terminals) != 4:
                raise BenchDataError(f"MOSFET {path} has {len(terminals)} terminals")
            found.append((path, *[net(t) for t in terminals], model))
        elif model in cells:
            found.extend(flat_mosfets(cells, model, path, [net(t) for t in terminals]))
    return found


def read_ascii_raw(path):
    """Node voltages of an ngspice ASCII raw file: name -> array."""
    if not os.path.isfile(path):
        raise BenchDataError(f"missing raw file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1].lower() for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchDataError(f"{path}: not an ASCII raw file") from None
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise BenchDataError(f"{path}: {len(fields)} values for {points} points of {count} vectors")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BenchDataError(f"{path}: unparsed value") from None
    return {name: table[:, k] for k, name in enumerate(names)}


def node_voltage(vectors, node):
    if node == "0":
        return 0.0
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise BenchDataError(f"node {node} not in the raw file")


def gate_stress(vectors, mosfets, terminals=("source", "body")):
    """Largest voltage from the gate to the named terminals, with the device."""
    worst, where = -1.0, None
    for path, drain, gate, source, body, _ in mosfets:
        vg = node_voltage(vectors, gate)
        nodes = {"drain": drain, "source": source, "body": body}
        for other in (nodes[name] for name in terminals):
            stress = float(np.max(np.abs(vg - node_voltage(vectors, other))))
            if stress > worst:
                worst, where = stress, path
    if where is None:
        raise BenchDataError("no MOSFET to judge")
    return worst, where


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

SETTINGS_A = (10e-3, 50e-3)


def logic_level(signal):
    """Half of the highest level a logic waveform reaches."""
    top = float(np.max(signal))
    if top < 0.5:
        raise BenchDataError("logic signal never goes high")
    return top / 2


def edge_pairs(starts, stops, missing):
    """Each start with the first stop after it."""
    pairs = []
    for start in starts:
        later = [stop for stop in stops if stop > start]
        if not later:
            raise BenchDataError(missing)
        pairs.append((start, later[0]))
    return pairs


def enable_pulses(time, enable):
    """(rise, fall) pairs of the enable pin."""
    level = logic_level(enable)
    pulses = edge_pairs(edges(time, enable, level, rising=True),
                        edges(time, enable, level, rising=False), "enable pulse has no falling edge")
    if not pulses:
        raise BenchDataError("no enable pulse")
    return pulses


def range_setting(time, range_pin, instant):
    """Setting in amperes chosen by the range pin at an instant."""
    level = logic_level(range_pin) if np.max(range_pin) >= 0.5 else 0.9
    high = np.interp(instant, time, range_pin) > level
    return SETTINGS_A[1] if high else SETTINGS_A[0]


def settled_means(time, isink, enable, window=2e-6):
    """(end of pulse, mean over its last window) for each enable pulse."""
    means = []
    for rise, fall in enable_pulses(time, enable):
        if fall - rise < 2 * window:
            raise BenchDataError("enable pulse shorter than twice the window")
        means.append((fall, window_mean(time, isink, fall - window, fall)))
    return means


def settled_errors(time, isink, enable, range_pin, window=2e-6):
    """Signed error in percent of each pulse's mean over its last window."""
    return [(mean / range_setting(time, range_pin, fall - window) - 1.0) * 100.0
            for fall, mean in settled_means(time, isink, enable, window)]


def bench_function(folder):
    time, data = read_wrdata(os.path.join(folder, "function.dat"), ["isink", "en", "range", "k"])
    errors = settled_errors(time, data["isink"], data["en"], data["range"])
    for index, error in enumerate(errors, 1):
        print(f"pulse{index}_err_signed_pct = {error:.4f}")
    print(f"err_pct = {abs(worst_abs(errors)):.4f}")


def clock_period(time, clock):
    """Median period of a clock waveform."""
    rises = edges(time, clock, logic_level(clock), rising=True)
    if len(rises) < 3:
        raise BenchDataError("too few clock edges")
    return float(np.median(np.diff(rises)))


OFF_WINDOW = 0.4e-6
LATENCY_LIMIT = 100e-6
SHORTFALL_PCT = 6.0


def pulse_edges(time, signal, start, stop, rising=True):
    """Edges of a logic waveform between two instants."""
    return [edge for edge in edges(time, signal, logic_level(signal), rising) if start <= edge <= stop]


def fault_delay(time, lor, fault, clock, start, stop):
    """Clock periods from the detector output rising to the flag rising."""
    lor_rises = pulse_edges(time, lor, start, stop)
    fault_rises = pulse_edges(time, fault, start, stop)
    if not lor_rises or not fault_rises:
        raise BenchDataError("no loss-of-regulation or fault edge in the first pulse")
    if fault_rises[0] < lor_rises[0]:
        raise BenchDataError("fault flag rose before loss of regulation")
    return (fault_rises[0] - lor_rises[0]) / clock_period(time, clock), fault_rises[0]


def latch_latency(time, fault, reference, stop):
    """Time from the reference instant to the flag rising, within a pulse.
    Without a flag the time to the end of the pulse is returned, which is a
    lower bound and fails the limit only when the pulse is long enough."""
    rises = pulse_edges(time, fault, reference, stop)
    if rises:
        return rises[0] - reference
    if stop - reference <= LATENCY_LIMIT:
        raise BenchDataError("no fault flag, and the pulse ends within the limit of the reference")
    return stop - reference


def first_shortfall(time, isink, setting, start, stop):
    """First instant after start at which the sink, averaged over the cathode
    ringing, is more than SHORTFALL_PCT below its setting. The instant is the
    centre of the first low window, so a step is found up to 0.2 us early."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchDataError("no record in the judged span")
    grid = np.arange(start, stop, 2e-9)
    values = np.interp(grid, time, isink)
    width = int(round(OFF_WINDOW / 2e-9))
    if len(grid) <= width:
        raise BenchDataError("judged span shorter than one averaging window")
    means = np.convolve(values, np.ones(width), "valid") / width
    low = np.nonzero(means < setting * (1.0 - SHORTFALL_PCT / 100.0))[0]
    if len(low) == 0:
        raise BenchDataError("the sink never falls below its setting by the shortfall limit")
    return float(grid[low[0] + width // 2])


RELEASE_CATHODE_V = 1.0


def released_short(time, data, start, stop):
    """(release, wiring current at release, peak of K from the release to the
    end of the pulse) of a cathode short that must outlast the fault filter:
    FAULT latched during the short and RST_N high from the short to the end."""
    closes = [edge for edge in edges(time, data["short"], 0.5, rising=True) if start <= edge <= stop]
    opens = [edge for edge in edges(time, data["short"], 0.5, rising=False) if start <= edge <= stop]
    if not closes or not opens or opens[0] < closes[0]:
        raise BenchDataError("no released cathode short in the last pulse")
    shorted, release = closes[0], opens[0]
    if shorted - 1e-6 < start:
        raise BenchDataError("the cathode is shorted at the enable edge")
    cathode = window_mean(time, data["k"], shorted - 1e-6, shorted - 0.1e-6)
    if abs(cathode - RELEASE_CATHODE_V) > CATHODE_MISS_V:
        raise BenchDataError(f"the short starts with the cathode at {cathode:.3f} V")
    if not pulse_edges(time, data["fault"], shorted, release):
        raise BenchDataError("FAULT does not latch during the short")
    if np.interp(release, time, data["fault"]) < logic_level(data["fault"]):
        raise BenchDataError("FAULT is low at the release")
    held = (time >= shorted) & (time <= stop)
    if np.min(data["rst"][held]) < logic_level(data["rst"]):
        raise BenchDataError("RST_N falls between the short and the end of the pulse")
    current = float(np.interp(release - 20e-9, time, data["ishort"]))
    return release, current, peak_between(time, data["k"], release, stop)


def bench_fault(folder):
    """Pulse 1: the cathode pulled hard below compliance. Pulses 2 and 3: the
    supply lowered in steps, 10 mA then 50 mA. Pulses 4 and 5: the LED current
    limited 10 % below the setting, 10 mA then 50 mA. Pulse 6: the LED current
    limited 6.5 % below the setting on 10 mA. Pulse 7: a cathode short on
    50 mA, released with FAULT latched."""
    names = ["isink", "lor", "fault", "clk", "en", "range", "drop", "limit", "k", "short", "rst", "ishort"]
    time, data = read_wrdata(os.path.join(folder, "fault.dat"), names)
    pulses = enable_pulses(time, data["en"])
    if len(pulses) != 7:
        raise BenchDataError(f"{len(pulses)} enable pulses, expected 7")

    start, stop = pulses[0]
    delay, latched = fault_delay(time, data["lor"], data["fault"], data["clk"], start, stop)
    print(f"delay_clocks = {delay:.3f}")
    # The cathode rings at about 5 MHz once the sink lets go, and the array's
    # drain capacitance carries that ringing. Two periods are averaged so that
    # only conducted current counts.
    begin = latched + 2e-6
    if begin + OFF_WINDOW > stop:
        raise BenchDataError("enable falls before fault + 2 us")
    print(f"off_ua = {abs(window_mean(time, data['isink'], begin, begin + OFF_WINDOW)) * 1e6:.4f}")

    drag = []
    for start, stop in pulses[1:3]:
        setting = range_setting(time, data["range"], start + 1e-6)
        steps = edges(time, data["drop"], 0.01, rising=True)
        steps = [edge for edge in steps if start <= edge <= stop]
        if not steps:
            raise BenchDataError("no supply staircase in a drag pulse")
        reference = first_shortfall(time, data["isink"], setting, steps[0], stop)
        latency = latch_latency(time, data["fault"], reference, stop)
        print(f"drag_{setting * 1e3:.0f}ma_shortfall_at_us = {reference * 1e6:.3f}")
        print(f"drag_{setting * 1e3:.0f}ma_latency_us = {latency * 1e6:.3f}")
        drag.append(latency)
    print(f"drag_latency_us = {max(drag) * 1e6:.3f}")

    shortfall = []
    for (start, stop), case in zip(pulses[3:6], ("", "", "_slight")):
        setting = range_setting(time, data["range"], start + 1e-6)
        limits = [edge for edge in edges(time, data["limit"], 0.1, rising=False) if start <= edge <= stop]
        if not limits:
            raise BenchDataError("no current limit in a shortfall pulse")
        latency = latch_latency(time, data["fault"], limits[0], stop)
        print(f"shortfall_{setting * 1e3:.0f}ma{case}_latency_us = {latency * 1e6:.3f}")
        shortfall.append(latency)
    print(f"shortfall_latency_us = {max(shortfall) * 1e6:.3f}")

    start, stop = pulses[6]
    if range_setting(time, data["range"], start + 1e-6) != SETTINGS_A[1]:
        raise BenchDataError("the released short is not on the 50 mA range")
    release, current, peak = released_short(time, data, start, stop)
    print(f"release_short_ma = {current * 1e3:.2f}")
    print(f"release_cathode_peak_v = {peak:.4f}")


def bench_compliance(folder):
    time, data = read_wrdata(os.path.join(folder, "compliance.dat"), ["isink", "fault", "k", "en"])
    high = window_mean(time, data["isink"], 12e-6, 22e-6)
    low = window_mean(time, data["isink"], time[-1] - 10e-6, time[-1])
    print(f"k_high_v = {window_mean(time, data['k'], 12e-6, 22e-6):.4f}")
    print(f"k_low_v = {window_mean(time, data['k'], time[-1] - 10e-6, time[-1]):.4f}")
    print(f"droop_pct = {abs(low / high - 1.0) * 100:.4f}")
    enabled = time >= edges(time, data["en"], logic_level(data["en"]), rising=True)[0]
    flag = int(np.max(data["fault"][enabled]) > logic_level(data["en"]))
    print(f"fault_flag = {flag}")


def step_figures(time, isink, enable, range_pin):
    """Settling time and overshoot of every enable pulse."""
    figures = []
    for rise, fall in enable_pulses(time, enable):
        setting = range_setting(time, range_pin, rise + 1e-9)
        inside = time <= fall
        settled = window_mean(time, isink, fall - 1e-6, fall)
        settle = settle_time(time[inside], isink[inside], rise, setting, 0.05)
        figures.append((settle, overshoot_pct(time[inside], isink[inside], rise, settled)))
    return figures


SETTLING_PULSES = ["50ma_k10_1u_idle"] + [f"{rng}_{level}_{wiring}" for wiring in ("1u", "10n")
                                          for level in ("k04", "k10", "khigh") for rng in ("10ma", "50ma")]
CATHODE_MISS_V = 0.1


def bench_settling(folder):
    """Thirteen pulses in the order of SETTLING_PULSES, the first after an
    idle time and the others with RANGE changed 1 us before each. The settled cathode of every pulse must be near the target
    that the bench computed for it, or the bench itself is wrong."""
    time, data = read_wrdata(os.path.join(folder, "settling.dat"), ["isink", "en", "range", "k", "kset"])
    pulses = enable_pulses(time, data["en"])
    if len(pulses) != len(SETTLING_PULSES):
        raise BenchDataError(f"{len(pulses)} enable pulses, expected {len(SETTLING_PULSES)}")
    figures = step_figures(time, data["isink"], data["en"], data["range"])
    cathodes = []
    for name, (rise, fall) in zip(SETTLING_PULSES, pulses):
        cathode = window_mean(time, data["k"], fall - 1e-6, fall)
        target = window_mean(time, data["kset"], fall - 1e-6, fall)
        if abs(cathode - target) > CATHODE_MISS_V:
            raise BenchDataError(f"pulse {name}: cathode {cathode:.3f} V, target {target:.3f} V")
        cathodes.append(cathode)
    for name, (settle, overshoot) in zip(SETTLING_PULSES, figures):
        print(f"settle_{name}_us = {settle * 1e6:.4f}")
        print(f"overshoot_{name}_pct = {overshoot:.3f}")
    print(f"k_min_v = {min(cathodes):.4f}")
    print(f"settle_us = {max(f[0] for f in figures) * 1e6:.4f}")
    print(f"overshoot_pct = {max(f[1] for f in figures):.3f}")


def bench_quiescent(folder):
    time, data = read_wrdata(os.path.join(folder, "quiescent.dat"), ["idd", "iddl", "en"])
    total = window_mean(time, data["idd"] + data["iddl"], time[-1] - 2e-6, time[-1])
    print(f"idd_ua = {total * 1e6:.3f}")


STANDBY_WINDOW = 2e-6
STANDBY_GUARD = 0.1e-6
SLEEP_WINDOW = 4e-6
WAKE_LEAD = 10e-6
BIAS_TOLERANCE = 0.05


def state_spans(time, control, level=0.5):
    """(start, stop) of every stretch in which a bench control line is low,
    and of every stretch in which it is high, in time order."""
    low, high = [], []
    falls = edges(time, control, level, rising=False)
    rises = edges(time, control, level, rising=True)
    marks = sorted([(t, "fall") for t in falls] + [(t, "rise") for t in rises])
    start, state = float(time[0]), control[0] > level
    for instant, kind in marks:
        (high if state else low).append((start, instant))
        start, state = instant, kind == "rise"
    (high if state else low).append((start, float(time[-1])))
    return low, high


def bias_start(time, current, start, stop, tolerance=BIAS_TOLERANCE):
    """Time from start until a bias current stays within tolerance of its
    value over the last microsecond before stop."""
    final = window_mean(time, current, stop - 1e-6, stop)
    if final <= 0:
        raise BenchDataError("no bias current before the enable")
    inside = time <= stop
    return settle_time(time[inside], current[inside], start, final, tolerance)


def bench_standby(folder):
    """Standby on both ranges, then sleep and a wake-up on each range. IRON
    is the bench switch in series with the IREF source."""
    names = ["isupply", "isink", "en", "range", "fault", "iron", "ireg"]
    time, data = read_wrdata(os.path.join(folder, "standby.dat"), names)
    opened, closed = state_spans(time, data["iron"])
    if len(opened) != 2:
        raise BenchDataError(f"{len(opened)} spans with IREF removed, expected 2")
    pulses = enable_pulses(time, data["en"])
    if len(pulses) != 2:
        raise BenchDataError(f"{len(pulses)} enable pulses, expected 2")
    first_open = opened[0][0]
    if pulses[0][0] < first_open:
        raise BenchDataError("enable rises before the standby spans end")

    ends = [edge for edge in edges(time, data["range"], logic_level(data["range"]), rising=False)
            if edge < first_open] + [first_open]
    standby = {}
    for stop in ends:
        setting = range_setting(time, data["range"], stop - STANDBY_WINDOW)
        if setting in standby:
            raise BenchDataError("two standby spans on one range")
        standby[setting] = window_mean(time, data["isupply"], stop - STANDBY_WINDOW, stop - STANDBY_GUARD)
    if len(standby) != 2:
        raise BenchDataError("standby is not measured on both ranges")
    for setting, current in sorted(standby.items()):
        print(f"standby_{setting * 1e3:.0f}ma_ua = {current * 1e6:.3f}")
    print(f"standby_ua = {max(standby.values()) * 1e6:.3f}")

    sleep, off = [], []
    judged = np.zeros_like(time, dtype=bool)
    for start, stop in opened:
        if stop - start < 2 * SLEEP_WINDOW:
            raise BenchDataError("sleep span shorter than twice its window")
        setting = range_setting(time, data["range"], stop)
        current = window_mean(time, data["isupply"], stop - SLEEP_WINDOW, stop - STANDBY_GUARD)
        print(f"sleep_{setting * 1e3:.0f}ma_ua = {current * 1e6:.4f}")
        sleep.append(current)
        judged |= (time >= start) & (time <= stop)
    print(f"sleep_ua = {max(sleep) * 1e6:.4f}")
    means = sliding_means(time, data["isink"], judged, OFF_WINDOW)
    print(f"off_ua = {max(0.0, float(np.max(means))) * 1e6:.4f}")
    print(f"fault_flag = {int(np.max(data['fault']) > logic_level(data['en']))}")

    settles, overshoots = [], []
    figures = step_figures(time, data["isink"], data["en"], data["range"])
    for (rise, fall), (settle, overshoot) in zip(pulses, figures):
        applied = [stop for _, stop in opened if stop < rise]
        if not applied or abs(rise - applied[-1] - WAKE_LEAD) > 0.1e-6:
            raise BenchDataError("IREF is not applied 10 us before a wake-up enable")
        setting = range_setting(time, data["range"], rise + 1e-9)
        start_up = bias_start(time, data["ireg"], applied[-1], rise)
        name = f"{setting * 1e3:.0f}ma"
        print(f"bias_start_{name}_us = {start_up * 1e6:.4f}")
        print(f"wake_settle_{name}_us = {settle * 1e6:.4f}")
        print(f"wake_overshoot_{name}_pct = {overshoot:.3f}")
        settles.append(settle)
        overshoots.append(overshoot)
    print(f"wake_settle_us = {max(settles) * 1e6:.4f}")
    print(f"wake_overshoot_pct = {max(overshoots):.3f}")


TRICKLE_SWEEP_AGREEMENT_PCT = 0.1
TRICKLE_STEP_A = 5e-6


def zero_crossing(share, current):
    """The one share of the setting at which the current changes sign."""
    order = np.argsort(share)
    share, current = share[order], current[order]
    signs = np.sign(current)
    where = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(where) != 1:
        raise BenchDataError(f"{len(where)} zero crossings of the gate current, expected 1")
    k = where[0]
    return float(share[k] - current[k] * (share[k + 1] - share[k]) / (current[k + 1] - current[k]))


def trickle_drop(share, gate_current, output, supply):
    """Drop of the sense current from balance, in percent, at which the
    trickle's 10 uA joins the gate current. Above balance the gate current
    is a straight line in the sense current, and the trip is where it first
    stands TRICKLE_STEP_A above that line as the sense current falls."""
    order = np.argsort(share)
    share, gate_current = share[order], gate_current[order]
    output, supply = output[order], supply[order]
    balance = zero_crossing(share, gate_current)
    above = share >= balance
    if np.count_nonzero(above) < 4:
        raise BenchDataError("the sweep ends too close above balance")
    if np.any(output[above] < supply[above] / 2):
        raise BenchDataError("the comparator is tripped above balance")
    slope, offset = np.polyfit(share[above], gate_current[above], 1)
    excess = gate_current - (slope * share + offset)
    high = np.nonzero(excess > TRICKLE_STEP_A)[0]
    if len(high) == 0:
        raise BenchDataError("the trickle never starts within the sweep")
    k = int(high[-1])
    if k + 1 >= len(share) or share[k + 1] >= balance:
        raise BenchDataError("the trickle is on at balance")
    part = (excess[k] - TRICKLE_STEP_A) / (excess[k] - excess[k + 1])
    trip = share[k] + part * (share[k + 1] - share[k])
    return (balance - trip) / balance * 100.0


def bench_trickle(folder):
    columns = ["ig10", "ig50", "p2_10", "p2_50", "vdd"]
    sweeps = [read_wrdata(os.path.join(folder, f"trickle_{name}.dat"), columns) for name in ("down", "up")]
    drops = {}
    for name in ("10", "50"):
        found = [trickle_drop(share, data[f"ig{name}"], data[f"p2_{name}"], data["vdd"])
                 for share, data in sweeps]
        if abs(found[0] - found[1]) > TRICKLE_SWEEP_AGREEMENT_PCT:
            raise BenchDataError(f"{name} mA: the sweeps disagree ({found[0]:.3f} % and {found[1]:.3f} %)")
        drops[name] = found[0]
        print(f"trip_{name}ma_pct = {found[0]:.4f}")
    print(f"trip_pct = {max(drops.values()):.4f}")


def sliding_means(time, signal, judged, window):
    """Means over every window of the given length that lies wholly in the
    judged part of the record, on a 1 ns grid."""
    grid = np.arange(time[0], time[-1], 1e-9)
    values = np.interp(grid, time, signal)
    inside = np.interp(grid, time, judged.astype(float)) > 0.999
    width = int(round(window / 1e-9))
    if len(grid) < width:
        raise BenchDataError("record shorter than one window")
    sums = np.convolve(values, np.ones(width), "valid") / width
    whole = np.convolve(inside.astype(float), np.ones(width), "valid") > width - 0.5
    if not whole.any():
        raise BenchDataError("no whole window in the judged part of the record")
    return sums[whole]


def released_spans(time, release, level=0.5):
    """(start, stop) of every stretch in which the release line is above the
    level; a stretch still open at the end stops at the last sample."""
    return state_spans(time, release, level)[1]


def supply_figures(path, releases, grace=2e-6, setting=SETTINGS_A[1]):
    """Judged off wherever the logic's release line is low, but for a grace
    period after each release ends; judged for overshoot after each release."""
    time, data = read_wrdata(path, ["isink", "vddl", "vdd", "rel", "fault"])
    spans = released_spans(time, data["rel"])
    if len(spans) != releases:
        raise BenchDataError(f"{len(spans)} releases, expected {releases}")
    judged = np.ones_like(time, dtype=bool)
    for rise, fall in spans:
        judged &= ~((time >= rise) & (time <= fall + grace))
    if np.count_nonzero(judged) < 10:
        raise BenchDataError("no time with the sink held off")
    # The dark LED on 1 uH rings at about 5 MHz once the sink lets go, and the
    # array's drain capacitance carries it both ways. Means over two periods
    # drop that displacement current, and only current into the pin counts.
    means = sliding_means(time, data["isink"], judged, OFF_WINDOW)
    print(f"off_ua = {max(0.0, float(np.max(means))) * 1e6:.4f}")
    peaks = []
    for rise, fall in spans:
        inside = (time >= rise) & (time <= fall)
        peaks.append(float(np.max(data["isink"][inside])) / setting * 100.0)
    for index, peak in enumerate(peaks, 1):
        print(f"release{index}_peak_pct = {peak:.3f}")
    print(f"peak_pct = {max(peaks):.3f}")
    print(f"fault_flag = {int(np.max(data['fault']) > logic_level(data['vddl']))}")


def bench_supplies(folder):
    """Power-up with EN high, the rail ramped with EN low and high, then
    slow VDD ramps with EN high and with EN low."""
    supply_figures(os.path.join(folder, "supplies.dat"), releases=4)


def bench_powerup(folder):
    """VDD ramped with EN low, then one ordinary enable."""
    supply_figures(os.path.join(folder, "powerup.dat"), releases=1)


DIPS = [(setting, length, depth) for setting in SETTINGS_A[::-1]
        for length in (1e-6, 2e-6, 6e-6) for depth in (1.2, 2.0)]
DIP_LEVEL_V = 0.3
DIP_DEPTH_MISS_V = 0.1
DIP_LENGTH_MISS = 0.5e-6
DIP_CATHODE_V = 1.0


def dip_spans(time, vdd):
    """(fall, return, rise, bottom) of every VDD dip: the crossings of a
    level 0.3 V below the top, the start of the return edge, and the
    lowest VDD in between."""
    level = float(np.max(vdd)) - DIP_LEVEL_V
    spans = []
    for fall, rise in edge_pairs(edges(time, vdd, level, rising=False), edges(time, vdd, level, rising=True),
                                 "VDD does not return after a dip"):
        inside = (time >= fall) & (time <= rise)
        if np.count_nonzero(inside) < 2:
            raise BenchDataError("too few points in a dip")
        bottom = float(np.min(vdd[inside]))
        low = np.nonzero(inside & (vdd <= bottom + 0.05))[0]
        spans.append((fall, float(time[low[-1]]), rise, bottom))
    return spans


def bench_dips(folder):
    """Twelve VDD dips in the order of DIPS with EN high: the peak sink
    current from the start of each return edge to the next dip or range
    change, in percent of the setting. The cathode must sit near 1.0 V
    before every dip, or the bench's servo is wrong."""
    time, data = read_wrdata(os.path.join(folder, "dips.dat"), ["isink", "vdd", "range", "k", "nok", "fault", "gate"])
    spans = dip_spans(time, data["vdd"])
    level = logic_level(data["range"])
    range_edges = edges(time, data["range"], level) + edges(time, data["range"], level, rising=False)
    if len(spans) != len(DIPS):
        raise BenchDataError(f"{len(spans)} dips, expected {len(DIPS)}")
    peaks = []
    for index, ((fall, back, rise, bottom), (setting, length, depth)) in enumerate(zip(spans, DIPS)):
        if abs(bottom - depth) > DIP_DEPTH_MISS_V:
            raise BenchDataError(f"dip {index + 1} reaches {bottom:.3f} V, expected {depth:.1f} V")
        if abs(rise - fall - length) > DIP_LENGTH_MISS:
            raise BenchDataError(f"dip {index + 1} lasts {(rise - fall) * 1e6:.2f} us, expected {length * 1e6:.0f} us")
        if range_setting(time, data["range"], fall) != setting:
            raise BenchDataError(f"dip {index + 1} is not on the {setting * 1e3:.0f} mA range")
        cathode = window_mean(time, data["k"], fall - 1e-6, fall - 0.1e-6)
        if abs(cathode - DIP_CATHODE_V) > CATHODE_MISS_V:
            raise BenchDataError(f"dip {index + 1} starts with the cathode at {cathode:.3f} V")
        stop = spans[index + 1][0] if index + 1 < len(spans) else float(time[-1])
        stop = min([stop] + [edge for edge in range_edges if edge > back])
        inside = (time >= back) & (time <= stop)
        peak = float(np.max(data["isink"][inside])) / setting * 100.0
        name = f"{setting * 1e3:.0f}ma_{length * 1e6:.0f}us_" + f"{depth:.1f}".replace(".", "v")
        high = (time >= fall) & (time <= stop) & (data["nok"] > 0.5)
        print(f"dip_{name}_peak_pct = {peak:.3f}")
        print(f"dip_{name}_nok = {int(high.any())}")
        peaks.append(peak)
    print(f"peak_pct = {max(peaks):.3f}")
    print(f"gate_peak_v = {float(np.max(data['gate'])):.4f}")
    print(f"fault_flag = {int(np.max(data['fault']) > 0.5)}")


def recovery_figures(time, isink, start, setting, back_after=2e-6):
    """Peak within back_after of start, in percent above the setting, and the
    error back_after later, in percent of the setting."""
    if start + back_after > time[-1]:
        raise BenchDataError("record ends before the recovery is judged")
    after = (time >= start) & (time <= start + back_after)
    peak = float(np.max(isink[after]))
    back = float(np.interp(start + back_after, time, isink))
    return (peak / setting - 1.0) * 100, abs(back / setting - 1.0) * 100


def hold_error(time, isink, start, stop, setting):
    """Largest error, in percent of the setting, between two instants."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchDataError("no record in the hold window")
    return float(np.max(np.abs(isink[inside] / setting - 1.0))) * 100


SAG_SHARE = 0.01


def sag_edges(time, sag):
    """(start, return, back) of every LED supply sag. A sag starts once the
    supply is 1 % of the deepest sag down, its return edge starts where it
    first rises by 1 % of that depth from its own bottom, and it is back
    once within 1 % of that depth of its level again."""
    depth = float(np.max(sag))
    if depth < 0.1:
        raise BenchDataError("the LED supply never sags")
    level = SAG_SHARE * depth
    spans = []
    for start, back in edge_pairs(edges(time, sag, level, rising=True), edges(time, sag, level, rising=False),
                                  "the LED supply does not come back after a sag"):
        inside = (time >= start) & (time <= back)
        if np.count_nonzero(inside) < 2:
            raise BenchDataError("too few points in a sag")
        deepest = int(np.argmax(sag[inside]))
        bottom, reached = float(sag[inside][deepest]), float(time[inside][deepest])
        leaves = [edge for edge in edges(time, sag, bottom - level, rising=False) if reached <= edge <= back]
        if not leaves:
            raise BenchDataError("a sag has no return edge")
        spans.append((start, leaves[0], back))
    return spans


def bench_recovery(folder):
    """On each range, a cathode short judged from its release, then an LED
    supply sag judged from the start and from the end of the supply's return
    edge. The sink must also hold its setting from 2 us after each event
    until the next one, or until the end of the pulse. The gate and the
    cathode are judged over the whole run."""
    names = ["isink", "ishort", "short", "sag", "fault", "range", "en", "gate", "k", "vdd"]
    time, data = read_wrdata(os.path.join(folder, "recovery.dat"), names)
    pulses = enable_pulses(time, data["en"])
    releases = edges(time, data["short"], 0.5, rising=False)
    sags = sag_edges(time, data["sag"])
    if not len(pulses) == len(releases) == len(sags) == 2:
        raise BenchDataError(f"{len(pulses)} pulses, {len(releases)} shorts and {len(sags)} sags, expected two each")
    figures = {"back": [], "sag_peak": [], "return_peak": [], "sag_back": [], "hold": []}
    for (rise, fall), release, (sag_at, return_at, back_at) in zip(pulses, releases, sags):
        if not rise < release < sag_at < return_at < back_at < fall:
            raise BenchDataError("a short or a sag lies outside its enable pulse")
        setting = range_setting(time, data["range"], release)
        name = f"{setting * 1e3:.0f}ma"
        peak, back = recovery_figures(time, data["isink"], release, setting)
        print(f"peak_{name}_pct = {peak:.3f}")
        print(f"back_{name}_err_pct = {back:.3f}")
        # The wiring's current is read just before the switch opens.
        print(f"short_{name}_ma = {float(np.interp(release - 20e-9, time, data['ishort'])) * 1e3:.2f}")

        # sag, from the start of the return edge and from its end
        return_peak = peak_between(time, data["isink"], return_at, back_at + 2e-6) / setting * 100.0
        sag_peak, sag_back = recovery_figures(time, data["isink"], back_at, setting)
        print(f"return_peak_{name}_pct = {return_peak:.3f}")
        print(f"sag_peak_{name}_pct = {sag_peak:.3f}")
        print(f"sag_back_{name}_err_pct = {sag_back:.3f}")
        hold = max(hold_error(time, data["isink"], release + 2e-6, sag_at, setting),
                   hold_error(time, data["isink"], back_at + 2e-6, fall, setting))
        print(f"hold_{name}_err_pct = {hold:.3f}")
        if setting == SETTINGS_A[1]:
            print(f"peak_pct = {peak:.3f}")
        for key, value in (("back", back), ("sag_peak", sag_peak), ("return_peak", return_peak),
                           ("sag_back", sag_back), ("hold", hold)):
            figures[key].append(value)
    if sorted(range_setting(time, data["range"], release) for release in releases) != list(SETTINGS_A):
        raise BenchDataError("the two shorts are not one on each range")
    print(f"back_err_pct = {max(figures['back']):.3f}")
    print(f"sag_peak_pct = {max(figures['sag_peak']):.3f}")
    print(f"return_peak_pct = {max(figures['return_peak']):.3f}")
    print(f"sag_back_err_pct = {max(figures['sag_back']):.3f}")
    print(f"hold_err_pct = {max(figures['hold']):.3f}")
    print(f"gate_peak_v = {float(np.max(data['gate'])):.4f}")
    print(f"gate_over_vdd_mv = {float(np.max(data['gate'] - data['vdd'])) * 1e3:.1f}")
    print(f"cathode_peak_v = {float(np.max(data['k'])):.4f}")
    print(f"fault_flag = {int(np.max(data['fault']) > 0.5)}")


def probe_current(vectors, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return vectors[name]
    raise BenchDataError(f"current of {source} not in the raw file")


def dut_mosfets(folder, root="."):
    """Every kit MOSFET of the XDUT instance of a bench, flattened."""
    texts = []
    for path in (os.path.join(folder, "cells.spice"), os.path.join(root, "spice", "cindr.spice"),
                 os.path.join(root, "spice", "cindr_core.spice")):
        if not os.path.isfile(path):
            raise BenchDataError(f"missing netlist {path}")
        with open(path) as handle:
            texts.append(handle.read())
    nets = ["vdd", "vddl", "0", "k", "iref", "en", "range", "clk", "rst_n", "fault"]
    return flat_mosfets(read_subcircuits(texts), "cindr", "xdut", nets)


def bench_unpowered(folder, split=73e-6):
    """Grounded rails before the split instant, floating after it."""
    mosfets = dut_mosfets(folder)
    vectors = read_ascii_raw(os.path.join(folder, "unpowered.raw"))
    time = vectors.get("time")
    if time is None or time[-1] <= split:
        raise BenchDataError("unpowered record ends before the floating ramp")
    isink = probe_current(vectors, "vprobe")
    grounded, floating = time < split, time >= split
    print(f"peak_ma = {np.max(np.abs(isink[grounded])) * 1e3:.4f}")
    settled = np.interp(61e-6, time, isink)
    print(f"settled_ua = {abs(settled) * 1e6:.4f}")
    print(f"floating_peak_ma = {np.max(np.abs(isink[floating])) * 1e3:.4f}")
    print(f"floating_settled_ua = {abs(isink[-1]) * 1e6:.4f}")
    stress, device = gate_stress(vectors, mosfets)
    print(f"gate_max_v = {stress:.4f}")
    print(f"# worst gate-to-source or gate-to-body stress on {device}")
    stress, device = gate_stress(vectors, mosfets, ("drain",))
    print(f"gate_drain_max_v = {stress:.4f}")
    print(f"# worst gate-to-drain stress on {device}, across the drain extension")


def compliance_sweep(path, setting):
    """Worst and signed (at a 1.0 V cathode) error of a DC sweep."""
    _, data = read_wrdata(path, ["isink", "k"])
    errors = (data["isink"] / setting - 1.0) * 100.0
    order = np.argsort(data["k"])
    if not data["k"][order][0] <= 1.0 <= data["k"][order][-1]:
        raise BenchDataError("sweep does not reach a 1.0 V cathode")
    return abs(worst_abs(list(errors))), float(np.interp(1.0, data["k"][order], errors[order]))


def bench_accuracy(folder):
    for name, setting in (("10ma", SETTINGS_A[0]), ("50ma", SETTINGS_A[1])):
        worst, signed = compliance_sweep(os.path.join(folder, f"accuracy_{name}.dat"), setting)
        print(f"err_{name}_pct = {worst:.4f}")
        print(f"signed_{name}_pct = {signed:.4f}")


def low_frequency_gain(gain):
    """Magnitude in dB at the lowest frequency. A return ratio that starts
    near -180 degrees is not the loop's gain: the break leaves a second path
    closed, or the loop has positive feedback."""
    if abs(math.degrees(np.angle(gain[0]))) > 90.0:
        raise BenchDataError("loop gain starts in positive feedback")
    return float(20 * np.log10(np.abs(gain[0])))


def bench_stability(folder):
    margins = {"regulation": [], "equalizer": []}
    gains = {"regulation": [], "equalizer": []}
    for loop in margins:
        for case in STABILITY_CASES:
            stem = os.path.join(folder, f"stability_{loop}_{case}")
            frequency, voltages = read_complex(stem + "_v.dat", ["vx", "vy"])
            current_frequency, currents = read_complex(stem + "_i.dat", ["iz"])
            if not np.array_equal(frequency, current_frequency):
                raise BenchDataError(f"{stem}: the two injections differ in frequency")
            gain = loop_gain(voltages["vx"], voltages["vy"], currents["iz"])
            try:
                gains[loop].append(low_frequency_gain(gain))
            except BenchDataError as error:
                raise BenchDataError(f"{stem}: {error}") from None
            margin = phase_margin(frequency, gain)
            print(f"pm_{loop}_{case}_deg = {margin:.2f}")
            margins[loop].append(margin)
    for loop in margins:
        print(f"pm_{loop}_deg = {min(margins[loop]):.2f}")
        print(f"lf_gain_{loop}_db = {min(gains[loop]):.2f}")


def trip_points(below, lor):
    """VDD minus G, in volts, where LOR first rises while the gate climbs and
    where it first falls after that."""
    level = logic_level(lor)
    if lor[0] > level:
        raise BenchDataError("LOR is high before the gate climbs")
    rises = edges(np.arange(len(lor), dtype=float), lor, level, rising=True)
    if not rises or rises[0] > float(np.argmin(below)):
        raise BenchDataError("LOR does not rise while the gate climbs")
    falls = edges(np.arange(len(lor), dtype=float), lor, level, rising=False)
    falls = [fall for fall in falls if fall > rises[0]]
    if not falls:
        raise BenchDataError("LOR never falls after it rose")
    index = np.arange(len(lor), dtype=float)
    return float(np.interp(rises[0], index, below)), float(np.interp(falls[0], index, below))


def bench_detect(folder):
    _, data = read_wrdata(os.path.join(folder, "detect.dat"), ["below", "lor"])
    trip, release = trip_points(data["below"], data["lor"])
    print(f"trip_mv = {trip * 1e3:.2f}")
    print(f"release_mv = {release * 1e3:.2f}")
    print(f"hysteresis_mv = {(release - trip) * 1e3:.2f}")


def bench_pulldown(folder):
    _, data = read_wrdata(os.path.join(folder, "pulldown.dat"), ["i_rpd", "i_return", "v_rpd"])
    if np.min(data["i_rpd"]) <= 0:
        raise BenchDataError("no current in Rpd")
    gain = data["i_return"] / data["i_rpd"]
    print(f"return_err_pct = {np.max(np.abs(gain - 1.0)) * 100:.4f}")
    print(f"rpd_kohm = {np.max(data['v_rpd'] / data['i_rpd']) / 1e3:.3f}")


STABILITY_CASES = [f"range{rng}_cathode{end}_{wiring}" for rng in (0, 1) for end in (0, 1)
                   for wiring in ("10n", "1u")]


BENCHES = {
    "accuracy": bench_accuracy,
    "compliance": bench_compliance,
    "detect": bench_detect,
    "dips": bench_dips,
    "fault": bench_fault,
    "function": bench_function,
    "powerup": bench_powerup,
    "pulldown": bench_pulldown,
    "quiescent": bench_quiescent,
    "recovery": bench_recovery,
    "settling": bench_settling,
    "standby": bench_standby,
    "stability": bench_stability,
    "supplies": bench_supplies,
    "trickle": bench_trickle,
    "unpowered": bench_unpowered,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except BenchDataError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
