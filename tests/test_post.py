# ---------------------------------------------------------------------------
# test_post.py  Known answers for the bench figure computations
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import post  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_wrdata(path, scale, *columns):
    with open(path, "w") as handle:
        for k, x in enumerate(scale):
            handle.write(" ".join(f"{x:.9e} {column[k]:.9e}" for column in columns) + "\n")


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "a.dat"
    write_wrdata(path, [0, 1, 2], [5, 6, 7], [-1, -2, -3])
    scale, data = post.read_wrdata(str(path), ["x", "y"])
    assert list(scale) == [0, 1, 2]
    assert list(data["y"]) == [-1, -2, -3]


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(post.BenchDataError):
        post.read_wrdata(str(tmp_path / "none.dat"), ["x"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("0 1\n1 nan-ish\n")
    with pytest.raises(post.BenchDataError):
        post.read_wrdata(str(path), ["x"])


def test_read_wrdata_wrong_width(tmp_path):
    path = tmp_path / "a.dat"
    write_wrdata(path, [0, 1], [1, 2])
    with pytest.raises(post.BenchDataError):
        post.read_wrdata(str(path), ["x", "y"])


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("\n")
    with pytest.raises(post.BenchDataError):
        post.read_wrdata(str(path), ["x"])


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def test_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 2.0, 0.0])
    assert post.edges(time, signal, 1.0) == [1.5]
    assert post.edges(time, signal, 1.0, rising=False) == [2.5]


def test_window_mean():
    time = np.linspace(0, 10, 101)
    assert post.window_mean(time, 3 * time, 2, 4) == pytest.approx(9.0)
    with pytest.raises(post.BenchDataError):
        post.window_mean(time, time, 4, 2)


def test_settle_time_first_order():
    tau = 0.3e-6
    time = np.linspace(0, 5e-6, 50001)
    start = 1e-6
    signal = np.where(time < start, 0.0, 10e-3 * (1 - np.exp(-(time - start) / tau)))
    assert post.settle_time(time, signal, start, 10e-3, 0.05) == pytest.approx(tau * math.log(20), rel=2e-3)


def test_settle_time_from_above():
    tau = 0.5e-6
    time = np.linspace(0, 6e-6, 60001)
    signal = 50e-3 * (1 + np.exp(-time / tau))
    assert post.settle_time(time, signal, 0.0, 50e-3, 0.05) == pytest.approx(tau * math.log(20), rel=2e-3)


def test_settle_time_never():
    time = np.linspace(0, 1, 11)
    with pytest.raises(post.BenchDataError):
        post.settle_time(time, time, 0.0, 0.5, 0.05)


def test_overshoot_known_peak():
    time = np.linspace(0, 1, 1001)
    signal = 1.0 + 0.25 * np.sin(2 * np.pi * time) * (time < 0.5)
    assert post.overshoot_pct(time, signal, 0.0, 1.0) == pytest.approx(25.0, rel=1e-3)
    assert post.overshoot_pct(time, np.full_like(time, 0.9), 0.0, 1.0) == 0.0


def test_worst_abs_either_order():
    assert post.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert post.worst_abs([2.0, -3.0, 1.0]) == -3.0
    assert post.worst_abs([-1.0, 4.0]) == 4.0
    assert post.worst_abs([4.0, -1.0]) == 4.0
    with pytest.raises(post.BenchDataError):
        post.worst_abs([])


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def injection_runs(frequency, gm, zd, zl):
    """Node voltages and probe current of the two injections for a
    transconductor -gm v(y) into zd at x, loaded by zl at y."""
    # voltage run: v(y) - v(x) = 1
    vy = 1.0 / (1.0 + zd * (gm + 1.0 / zl))
    vx = vy - 1.0
    # current run: 1 A into x, x = y
    v = 1.0 / (gm + 1.0 / zd + 1.0 / zl)
    into_load = v / zl
    return vx, vy, -into_load


def test_loop_gain_matches_transconductor():
    frequency = np.logspace(3, 8, 200)
    s = 2j * np.pi * frequency
    gm, rd, rl, cl = 1e-3, 1e5, 1e5, 10e-12
    zl = 1.0 / (1.0 / rl + s * cl)
    vx, vy, iz = injection_runs(frequency, gm, rd, zl)
    expected = gm * rd * zl / (rd + zl)
    assert np.allclose(post.loop_gain(vx, vy, iz), expected, rtol=1e-9)


def test_phase_margin_two_poles():
    frequency = np.logspace(2, 9, 7001)
    s = 2j * np.pi * frequency
    p1, p2, gain = 2 * np.pi * 1e3, 2 * np.pi * 10e6, 1e4
    loop = gain / ((1 + s / p1) * (1 + s / p2))
    # analytic unity crossing
    w = np.logspace(5, 9, 400001) * 2 * np.pi
    magnitude = gain / np.sqrt((1 + (w / p1) ** 2) * (1 + (w / p2) ** 2))
    wc = w[np.argmin(abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(wc / p1) + math.atan(wc / p2))
    assert post.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_sign_of_positive_feedback():
    frequency = np.logspace(2, 8, 601)
    s = 2j * np.pi * frequency
    loop = -100 / (1 + s / (2 * np.pi * 1e4))
    assert post.phase_margin(frequency, loop) < 0


def test_phase_margin_no_crossing():
    frequency = np.logspace(2, 4, 11)
    with pytest.raises(post.BenchDataError):
        post.phase_margin(frequency, np.full(11, 10.0 + 0j))
    with pytest.raises(post.BenchDataError):
        post.phase_margin(frequency, np.full(11, 0.1 + 0j))


def test_low_frequency_gain():
    assert post.low_frequency_gain(np.array([1000.0 + 1.0j, 1.0])) == pytest.approx(60.0, abs=1e-3)
    assert post.low_frequency_gain(np.array([0.5 - 10.0j, 1.0])) == pytest.approx(20.011, abs=1e-3)
    with pytest.raises(post.BenchDataError):
        post.low_frequency_gain(np.array([-1000.0 + 1.0j, 1.0]))


# ---------------------------------------------------------------------------
# Bench figures on written cases
# ---------------------------------------------------------------------------

def pulse_case(tmp_path, low_error, high_error):
    time = np.linspace(0, 60e-6, 60001)
    enable = np.where(((time > 5e-6) & (time < 25e-6)) | ((time > 35e-6) & (time < 55e-6)), 1.8, 0.0)
    range_pin = np.where(time > 30e-6, 1.8, 0.0)
    isink = np.where(time < 30e-6, 10e-3 * (1 + low_error / 100), 50e-3 * (1 + high_error / 100)) * (enable > 0.9)
    write_wrdata(tmp_path / "function.dat", time, isink, enable, range_pin, np.ones_like(time))


def test_function_worst_pulse(tmp_path, capsys):
    pulse_case(tmp_path, 1.0, -3.0)
    post.bench_function(str(tmp_path))
    assert "err_pct = 3.0000" in capsys.readouterr().out
    pulse_case(tmp_path, -3.0, 1.0)
    post.bench_function(str(tmp_path))
    assert "err_pct = 3.0000" in capsys.readouterr().out


def test_function_no_pulse(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    zero = np.zeros_like(time)
    write_wrdata(tmp_path / "function.dat", time, zero, zero, zero, zero)
    with pytest.raises(post.BenchDataError):
        post.bench_function(str(tmp_path))


def settling_case(tmp_path, taus, overshoots=None, cathode_miss=0.0, pulses=13):
    """Thirteen 4 us pulses 6 us apart, RANGE alternating from 50 mA, each a
    first-order rise with its own time constant and an optional bump."""
    time = np.arange(0, 87.5e-6, 5e-9)
    enable = np.zeros_like(time)
    range_pin = np.zeros_like(time)
    isink = np.zeros_like(time)
    target = np.full_like(time, 0.41)
    for index in range(pulses):
        rise = 11.25e-6 + 6e-6 * index
        high = index % 2 == 0
        setting = 50e-3 if high else 10e-3
        on = (time >= rise) & (time < rise + 4e-6)
        enable[on] = 1.8
        if high:
            range_pin[(time >= (0 if index == 0 else rise - 1e-6)) & (time < rise + 5e-6)] = 1.8
        age = time[on] - rise
        current = setting * (1 - np.exp(-age / taus[index]))
        if overshoots:
            current += setting * overshoots[index] / 100 * np.exp(-((age - 2e-6) / 0.1e-6) ** 2)
        isink[on] = current
    cathode = target + cathode_miss
    write_wrdata(tmp_path / "settling.dat", time, isink, enable, range_pin, cathode, target)


def figures_of(text):
    return dict(line.split(" = ") for line in text.strip().splitlines())


def test_settling_first_order(tmp_path, capsys):
    taus = [0.2e-6] * 13
    taus[5] = 0.5e-6
    settling_case(tmp_path, taus)
    post.bench_settling(str(tmp_path))
    figures = figures_of(capsys.readouterr().out)
    assert post.SETTLING_PULSES[5] == "10ma_khigh_1u"
    assert float(figures["settle_10ma_khigh_1u_us"]) == pytest.approx(0.5 * math.log(20), rel=0.01)
    assert float(figures["settle_50ma_k10_1u_idle_us"]) == pytest.approx(0.2 * math.log(20), rel=0.01)
    assert float(figures["settle_us"]) == pytest.approx(0.5 * math.log(20), rel=0.01)
    assert float(figures["k_min_v"]) == pytest.approx(0.41, abs=1e-4)
    assert len(figures) == 2 * 13 + 3


def test_settling_worst_either_order(tmp_path, capsys):
    for slow, bump in ((0, 12), (12, 0)):
        taus = [0.2e-6] * 13
        taus[slow] = 0.6e-6
        overshoots = [3.0] * 13
        overshoots[bump] = 4.5
        settling_case(tmp_path, taus, overshoots)
        post.bench_settling(str(tmp_path))
        figures = figures_of(capsys.readouterr().out)
        assert float(figures["settle_us"]) == pytest.approx(0.6 * math.log(20), rel=0.01)
        assert float(figures["overshoot_pct"]) == pytest.approx(4.5, abs=0.05)
        name = post.SETTLING_PULSES[bump]
        assert float(figures[f"overshoot_{name}_pct"]) == pytest.approx(4.5, abs=0.05)


def test_settling_pulse_count(tmp_path):
    settling_case(tmp_path, [0.2e-6] * 13, pulses=12)
    with pytest.raises(post.BenchDataError):
        post.bench_settling(str(tmp_path))


def test_settling_cathode_off_target(tmp_path):
    settling_case(tmp_path, [0.2e-6] * 13, cathode_miss=0.2)
    with pytest.raises(post.BenchDataError):
        post.bench_settling(str(tmp_path))


def test_settling_missing_column(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "settling.dat", time, time, time, time)
    with pytest.raises(post.BenchDataError):
        post.bench_settling(str(tmp_path))


# Stability cases: one pole at 1 kHz with a gain of 1000, so unity falls at
# sqrt(1000^2 - 1) kHz and the pole leaves 0.06 deg of margin beyond 90 deg.
# A delay removes a chosen number of degrees there.
STABILITY_FREQUENCY = np.logspace(1, 8, 701)
STABILITY_CROSSING  = 1e3 * math.sqrt(1000 ** 2 - 1)
POLE_MARGIN         = 180 - math.degrees(math.atan(STABILITY_CROSSING / 1e3))


def delayed_pole(margin, gain=1000.0):
    """Loop gain whose phase margin is margin degrees, for gain = 1000."""
    delay = math.radians(POLE_MARGIN - margin) / (2 * math.pi * STABILITY_CROSSING)
    s = 2j * np.pi * STABILITY_FREQUENCY
    return gain / (1 + s / (2 * np.pi * 1e3)) * np.exp(-s * delay)


def write_complex(path, frequency, *columns):
    with open(path, "w") as handle:
        for k, f in enumerate(frequency):
            handle.write(" ".join(f"{f:.12e} {c[k].real:.12e} {c[k].imag:.12e}" for c in columns) + "\n")


def write_loop(folder, loop, case, gain):
    """Injection files whose double-injection result is gain: with equal
    voltage and current ratios t, T = (t - 1) / 2."""
    ratio = 2 * gain + 1
    stem = os.path.join(folder, f"stability_{loop}_{case}")
    write_complex(stem + "_v.dat", STABILITY_FREQUENCY, -ratio, np.ones_like(ratio))
    write_complex(stem + "_i.dat", STABILITY_FREQUENCY, -1 / (1 + ratio))


def stability_case(folder, worst, regulation=70.0, equalizer=60.0, low=(52.0, 45.0)):
    for case in post.STABILITY_CASES:
        write_loop(folder, "regulation", case, delayed_pole(low[0] if case == worst else regulation))
        write_loop(folder, "equalizer", case, delayed_pole(low[1] if case == worst else equalizer))


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_stability_known_margins(tmp_path, capsys):
    worst = post.STABILITY_CASES[-1]
    stability_case(str(tmp_path), worst)
    post.bench_stability(str(tmp_path))
    figures = printed(capsys.readouterr().out)
    assert figures["pm_regulation_deg"] == pytest.approx(52.0, abs=0.3)
    assert figures["pm_equalizer_deg"] == pytest.approx(45.0, abs=0.3)
    assert figures[f"pm_equalizer_{post.STABILITY_CASES[0]}_deg"] == pytest.approx(60.0, abs=0.3)
    assert figures["lf_gain_regulation_db"] == pytest.approx(60.0, abs=0.01)


def test_stability_worst_in_either_order(tmp_path, capsys):
    for worst in (post.STABILITY_CASES[0], post.STABILITY_CASES[-1]):
        stability_case(str(tmp_path), worst, low=(55.0, 41.0))
        post.bench_stability(str(tmp_path))
        figures = printed(capsys.readouterr().out)
        assert figures["pm_regulation_deg"] == pytest.approx(55.0, abs=0.3)
        assert figures["pm_equalizer_deg"] == pytest.approx(41.0, abs=0.3)


def test_stability_lowest_gain(tmp_path, capsys):
    folder = str(tmp_path)
    for case in post.STABILITY_CASES:
        write_loop(folder, "regulation", case, delayed_pole(70.0))
        write_loop(folder, "equalizer", case, delayed_pole(60.0, 100.0 if case == post.STABILITY_CASES[3] else 1000.0))
    post.bench_stability(folder)
    figures = printed(capsys.readouterr().out)
    assert figures["lf_gain_equalizer_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["lf_gain_regulation_db"] == pytest.approx(60.0, abs=0.01)


def test_stability_second_path_fails(tmp_path):
    # The sense-input break returned 1/Q, starting at -180 deg.
    stability_case(str(tmp_path), post.STABILITY_CASES[0])
    write_loop(str(tmp_path), "equalizer", post.STABILITY_CASES[2], -delayed_pole(60.0))
    with pytest.raises(post.BenchDataError):
        post.bench_stability(str(tmp_path))


def test_stability_missing_case(tmp_path):
    stability_case(str(tmp_path), post.STABILITY_CASES[0])
    os.remove(tmp_path / f"stability_equalizer_{post.STABILITY_CASES[5]}_i.dat")
    with pytest.raises(post.BenchDataError):
        post.bench_stability(str(tmp_path))


def test_stability_garbled_or_mismatched(tmp_path):
    stability_case(str(tmp_path), post.STABILITY_CASES[0])
    path = tmp_path / f"stability_regulation_{post.STABILITY_CASES[1]}_v.dat"
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(post.BenchDataError):
        post.bench_stability(str(tmp_path))
    stability_case(str(tmp_path), post.STABILITY_CASES[0])
    stem = str(tmp_path / f"stability_equalizer_{post.STABILITY_CASES[4]}")
    write_complex(stem + "_i.dat", STABILITY_FREQUENCY * 1.01, -1 / (2 + 2 * delayed_pole(60.0)))
    with pytest.raises(post.BenchDataError):
        post.bench_stability(str(tmp_path))


# Pulses of the fault bench: (enable rise, enable fall, 50 mA range)
FAULT_PULSES = [(4e-6, 35e-6, True), (38e-6, 182e-6, False), (185e-6, 329e-6, True),
                (332e-6, 448e-6, False), (451e-6, 567e-6, True), (570e-6, 686e-6, False),
                (690e-6, 750e-6, True)]
RELEASE_SHORT = (702e-6, 740e-6)


def fault_case(tmp_path, flags, low=(70e-6, 215e-6), limits=(346e-6, 465e-6, 584e-6), lor_rise=20.2e-6,
               latch=715e-6, flight=14.0, short=RELEASE_SHORT, cathode=1.0, reset=None, spikes=(),
               released_range=True):
    """A fault bench record: flags holds the instant the flag rises in each
    of the first six pulses (None for never), low the instants at which the
    sink falls to 80 % of its setting in the drag pulses, limits the instants
    of the current limit in the shortfall pulses. In the seventh pulse the
    cathode is shorted over the span short, the flag latches at latch, and
    the cathode sits at flight from the release on; spikes are (instant,
    volts) laid on the cathode for 0.1 us, and reset an instant at which
    RST_N falls for 1 us."""
    time = np.arange(0, 752e-6, 20e-9)
    clock = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.8)
    enable, range_pin, isink = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    fault, lor = np.zeros_like(time), np.zeros_like(time)
    drop, limit = np.zeros_like(time), np.full_like(time, 0.2)
    pulses = FAULT_PULSES[:6] + [FAULT_PULSES[6][:2] + (released_range,)]
    for (rise, fall, high), flag in zip(pulses, list(flags) + [latch]):
        inside = (time > rise) & (time < fall)
        enable[inside] = 1.8
        range_pin[(time > rise - 1e-6) & (time < fall + 1e-6)] = 1.8 if high else 0.0
        setting = 50e-3 if high else 10e-3
        isink[inside] = setting
        if flag is not None:
            fault[(time > flag) & (time < fall + 1.5e-6)] = 1.8
            isink[inside & (time > flag)] = 0.3e-6
    lor[(time > lor_rise) & (time < 35e-6)] = 1.8
    for (rise, fall, high), instant in zip(FAULT_PULSES[1:3], low):
        drop[(time > rise + 14e-6) & (time < fall)] = 0.04
        setting = 50e-3 if high else 10e-3
        isink[(time > instant) & (time < fall) & (isink > 1e-3)] = 0.8 * setting
    for (rise, fall, high), instant, depth in zip(FAULT_PULSES[3:6], limits, (0.9, 0.9, 0.935)):
        limit[(time > instant) & (time < fall)] = depth * (50e-3 if high else 10e-3)
    shorted = (time > short[0]) & (time < short[1]) if short else np.zeros_like(time, dtype=bool)
    switch = np.where(shorted, 1.0, 0.0)
    ishort = np.where(shorted, 0.45, 0.0)
    k = np.where(shorted, 0.0, cathode)
    if short:
        k[time > short[1]] = flight
    for instant, volts in spikes:
        k[(time > instant) & (time < instant + 0.1e-6)] = volts
    rst = np.full_like(time, 1.8)
    if reset is not None:
        rst[(time > reset) & (time < reset + 1e-6)] = 0.0
    write_wrdata(tmp_path / "fault.dat", time, isink, lor, fault, clock, enable, range_pin, drop, limit,
                 k, switch, rst, ishort)


def fault_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_fault_known_latencies(tmp_path, capsys):
    fault_case(tmp_path, [29.7e-6, 100e-6, 245e-6, 400e-6, 480e-6, 640e-6])
    post.bench_fault(str(tmp_path))
    figures = fault_figures(capsys.readouterr().out)
    assert figures["delay_clocks"] == pytest.approx(9.5, abs=0.01)
    assert figures["shortfall_10ma_slight_latency_us"] == pytest.approx(56.0, abs=0.1)
    assert figures["off_ua"] == pytest.approx(0.3, abs=1e-3)
    assert figures["drag_10ma_latency_us"] == pytest.approx(30.0, abs=0.3)
    assert figures["drag_50ma_latency_us"] == pytest.approx(30.0, abs=0.3)
    assert figures["shortfall_10ma_latency_us"] == pytest.approx(54.0, abs=0.1)
    assert figures["shortfall_50ma_latency_us"] == pytest.approx(15.0, abs=0.1)
    assert figures["shortfall_latency_us"] == pytest.approx(56.0, abs=0.1)
    assert figures["release_cathode_peak_v"] == pytest.approx(14.0, abs=1e-4)
    assert figures["release_short_ma"] == pytest.approx(450.0, abs=0.01)


def test_fault_worst_in_either_order(tmp_path, capsys):
    fault_case(tmp_path, [29.7e-6, 90e-6, 275e-6, 400e-6, 480e-6, 600e-6])
    post.bench_fault(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["drag_latency_us"] == pytest.approx(60.0, abs=0.3)
    fault_case(tmp_path, [29.7e-6, 130e-6, 225e-6, 360e-6, 530e-6, 600e-6])
    post.bench_fault(str(tmp_path))
    figures = fault_figures(capsys.readouterr().out)
    assert figures["drag_latency_us"] == pytest.approx(60.0, abs=0.3)
    assert figures["shortfall_latency_us"] == pytest.approx(65.0, abs=0.1)
    fault_case(tmp_path, [29.7e-6, 130e-6, 225e-6, 360e-6, 480e-6, 660e-6])
    post.bench_fault(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["shortfall_latency_us"] == pytest.approx(76.0, abs=0.1)


def test_fault_never_latched_fails_the_row(tmp_path, capsys):
    fault_case(tmp_path, [29.7e-6, 100e-6, 245e-6, 400e-6, 480e-6, None])
    post.bench_fault(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["shortfall_latency_us"] > 100


def test_fault_short_window_cannot_judge(tmp_path):
    fault_case(tmp_path, [29.7e-6, None, 245e-6, 400e-6, 480e-6, 640e-6], low=(100e-6, 215e-6))
    with pytest.raises(post.BenchDataError):
        post.bench_fault(str(tmp_path))


def test_fault_flag_before_lor(tmp_path):
    fault_case(tmp_path, [29.7e-6, 100e-6, 245e-6, 400e-6, 480e-6, 640e-6], lor_rise=31e-6)
    with pytest.raises(post.BenchDataError):
        post.bench_fault(str(tmp_path))


FAULT_FLAGS = [29.7e-6, 100e-6, 245e-6, 400e-6, 480e-6, 640e-6]


def test_fault_release_peak_from_the_release_on(tmp_path, capsys):
    # A higher spike before the short or after the pulse is not the flight.
    fault_case(tmp_path, FAULT_FLAGS, flight=7.5, spikes=[(695e-6, 20.0), (739.8e-6, 25.0), (745e-6, 12.0),
                                                              (751e-6, 30.0)])
    post.bench_fault(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["release_cathode_peak_v"] == pytest.approx(12.0, abs=1e-4)
    fault_case(tmp_path, FAULT_FLAGS, flight=7.5, spikes=[(740.1e-6, 9.0)])
    post.bench_fault(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["release_cathode_peak_v"] == pytest.approx(9.0, abs=1e-4)


def test_fault_release_needs_a_latched_flag(tmp_path):
    for options in ({"latch": 741e-6}, {"latch": None}, {"reset": 739.5e-6}, {"reset": 745e-6},
                    {"cathode": 1.3}, {"short": None}, {"short": (702e-6, 760e-6)}, {"released_range": False}):
        fault_case(tmp_path, FAULT_FLAGS, **options)
        with pytest.raises(post.BenchDataError):
            post.bench_fault(str(tmp_path))


def test_fault_missing_column(tmp_path):
    fault_case(tmp_path, FAULT_FLAGS)
    data = np.loadtxt(tmp_path / "fault.dat")
    np.savetxt(tmp_path / "fault.dat", data[:, :-2])
    with pytest.raises(post.BenchDataError):
        post.bench_fault(str(tmp_path))


def test_fault_missing_pulse(tmp_path):
    time = np.linspace(0, 40e-6, 2001)
    zero = np.zeros_like(time)
    enable = np.where((time > 4e-6) & (time < 35e-6), 1.8, 0.0)
    write_wrdata(tmp_path / "fault.dat", time, zero, zero, zero, zero, enable, zero, zero, zero)
    with pytest.raises(post.BenchDataError):
        post.bench_fault(str(tmp_path))


def test_first_shortfall_ignores_ringing():
    time = np.arange(0, 20e-6, 2e-9)
    ringing = 2e-3 * np.sin(2 * np.pi * 5e6 * time)
    isink = np.where(time < 12e-6, 10e-3, 9e-3) + ringing
    assert post.first_shortfall(time, isink, 10e-3, 1e-6, 19e-6) == pytest.approx(12e-6, abs=0.3e-6)


def detect_case(tmp_path, trip, release):
    time = np.linspace(0, 1e-3, 10001)
    below = np.interp(time, [0, 0.5e-3, 1e-3], [0.55, 0.05, 0.55])
    rising = time < 0.5e-3
    lor = np.where(rising & (below < trip), 1.98, 0.0)
    lor = np.where(~rising & (below < release), 1.98, lor)
    write_wrdata(tmp_path / "detect.dat", time, below, lor)


def test_detect_trip_and_hysteresis(tmp_path, capsys):
    detect_case(tmp_path, 0.25, 0.30)
    post.bench_detect(str(tmp_path))
    figures = fault_figures(capsys.readouterr().out)
    assert figures["trip_mv"] == pytest.approx(250.0, abs=0.2)
    assert figures["release_mv"] == pytest.approx(300.0, abs=0.2)
    assert figures["hysteresis_mv"] == pytest.approx(50.0, abs=0.4)


def test_detect_never_trips(tmp_path):
    detect_case(tmp_path, 0.01, 0.02)
    with pytest.raises(post.BenchDataError):
        post.bench_detect(str(tmp_path))


def test_detect_high_from_the_start(tmp_path):
    detect_case(tmp_path, 0.60, 0.65)
    with pytest.raises(post.BenchDataError):
        post.bench_detect(str(tmp_path))


def test_detect_missing_file(tmp_path):
    with pytest.raises(post.BenchDataError):
        post.bench_detect(str(tmp_path))


def test_accuracy_sweep(tmp_path, capsys):
    k = np.linspace(0.4, 2.1, 21)
    low = 10e-3 * (1 + 0.02 * (k - 0.9))
    high = 50e-3 * (1 - 0.04 + 0.0 * k)
    write_wrdata(tmp_path / "accuracy_10ma.dat", np.linspace(0, 1, 21), low, k)
    write_wrdata(tmp_path / "accuracy_50ma.dat", np.linspace(0, 1, 21), high, k)
    post.bench_accuracy(str(tmp_path))
    out = capsys.readouterr().out
    assert "err_10ma_pct = 2.4000" in out
    assert "signed_10ma_pct = 0.2000" in out
    assert "err_50ma_pct = 4.0000" in out
    assert "signed_50ma_pct = -4.0000" in out


def supplies_record(path, time, isink, rel, fault=None):
    vddl = np.full_like(time, 1.8)
    fault = np.zeros_like(time) if fault is None else fault
    write_wrdata(path / "supplies.dat", time, isink, vddl, np.full_like(time, 3.6), rel, fault)


def two_releases(time):
    return np.where(((time > 5e-6) & (time < 10e-6)) | ((time > 15e-6) & (time < 18e-6)), 1.8, 0.0)


def four_releases(time):
    later = ((time > 21e-6) & (time < 24e-6)) | ((time > 26e-6) & (time < 28e-6))
    return np.where(later, 1.8, two_releases(time))


def test_supplies_off_outside_release(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 30001)
    rel = four_releases(time)
    isink = np.where(rel > 0, 50e-3, 0.4e-6)
    supplies_record(tmp_path, time, isink, rel)
    post.bench_supplies(str(tmp_path))
    out = capsys.readouterr().out
    assert "off_ua = 0.4000" in out
    assert "peak_pct = 100.000" in out
    assert "fault_flag = 0" in out


def test_supplies_grace_after_release(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 30001)
    rel = four_releases(time)
    isink = np.where(rel > 0, 50e-3, 0.4e-6)
    isink = np.where((time > 10e-6) & (time < 11e-6), 20e-3, isink)
    supplies_record(tmp_path, time, isink, rel)
    post.bench_supplies(str(tmp_path))
    assert "off_ua = 0.4000" in capsys.readouterr().out


def test_supplies_counts_current_into_the_pin(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 3001)
    rel = four_releases(time)
    isink = np.where(rel > 0, 50e-3, np.where(time < 3e-6, -5e-6, 0.3e-6))
    supplies_record(tmp_path, time, isink, rel)
    post.bench_supplies(str(tmp_path))
    assert "off_ua = 0.3000" in capsys.readouterr().out
    isink = np.where(rel > 0, 50e-3, np.where(time < 3e-6, 5e-6, -0.3e-6))
    supplies_record(tmp_path, time, isink, rel)
    post.bench_supplies(str(tmp_path))
    assert "off_ua = 5.0000" in capsys.readouterr().out


def test_supplies_ringing_is_not_sinking(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 300001)
    rel = four_releases(time)
    isink = np.where(rel > 0, 50e-3, 0.2e-6 + 3e-6 * np.sin(2 * np.pi * 5e6 * time))
    supplies_record(tmp_path, time, isink, rel)
    post.bench_supplies(str(tmp_path))
    assert "off_ua = 0.2" in capsys.readouterr().out


def test_supplies_worst_peak_either_order(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 30001)
    rel = four_releases(time)
    first, second = (time > 6e-6) & (time < 6.5e-6), (time > 16e-6) & (time < 16.5e-6)
    for high, low in ((first, second), (second, first)):
        isink = np.where(rel > 0, 50e-3, 0.0)
        isink = np.where(high, 65e-3, np.where(low, 55e-3, isink))
        supplies_record(tmp_path, time, isink, rel)
        post.bench_supplies(str(tmp_path))
        out = capsys.readouterr().out
        assert "peak_pct = 130.000" in out


def test_supplies_fault_flag(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 3001)
    rel = four_releases(time)
    supplies_record(tmp_path, time, np.zeros_like(time), rel, np.where(time > 20e-6, 1.8, 0.0))
    post.bench_supplies(str(tmp_path))
    assert "fault_flag = 1" in capsys.readouterr().out


def test_supplies_needs_four_releases(tmp_path):
    time = np.linspace(0, 30e-6, 3001)
    rel = np.where((time > 26e-6) & (time < 28e-6), 0.0, four_releases(time))
    supplies_record(tmp_path, time, np.zeros_like(time), rel)
    with pytest.raises(post.BenchDataError):
        post.bench_supplies(str(tmp_path))


def test_powerup_one_release(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 30001)
    rel = np.where(time > 16e-6, 1.8, 0.0)
    isink = np.where(rel > 0, np.where(time < 16.5e-6, 56e-3, 50e-3), 0.7e-6)
    write_wrdata(tmp_path / "powerup.dat", time, isink, np.full_like(time, 1.8), np.full_like(time, 3.6), rel, np.zeros_like(time))
    post.bench_powerup(str(tmp_path))
    out = capsys.readouterr().out
    assert "off_ua = 0.7000" in out
    assert "peak_pct = 112.000" in out
    write_wrdata(tmp_path / "powerup.dat", time, isink, np.full_like(time, 1.8), np.full_like(time, 3.6), two_releases(time), np.zeros_like(time))
    with pytest.raises(post.BenchDataError):
        post.bench_powerup(str(tmp_path))


def test_supplies_missing_record(tmp_path):
    with pytest.raises(post.BenchDataError):
        post.bench_supplies(str(tmp_path))


DIP_STARTS = [12.0, 23.4, 34.8, 47.2, 59.6, 76.0, 107.25, 118.65, 130.05, 142.45, 154.85, 171.25]


def dips_record(path, bumps=(), fault=None, count=12, depths=None, extra=(), cathode=1.0, gate=None):
    """The dips bench's twelve dips on a 20 ns grid, the sink at its setting
    but for (dip index, share of the setting, delay after the return) bumps."""
    time = np.arange(0, 188e-6, 20e-9)
    knots_t, knots_v = [0.0], [3.6]
    returns = []
    for index, (start, (_, length, depth)) in enumerate(zip(DIP_STARTS[:count], post.DIPS)):
        depth = depth if depths is None else depths[index]
        start *= 1e-6
        knots_t += [start, start + 0.2e-6, start + 0.2e-6 + length, start + 0.4e-6 + length]
        knots_v += [3.6, depth, depth, 3.6]
        returns.append(start + 0.2e-6 + length)
    knots_t.append(time[-1])
    knots_v.append(3.6)
    vdd = np.interp(time, knots_t, knots_v)
    range_pin = np.where(time < 94.25e-6, 1.8, 0.0)
    setting = np.where(range_pin > 0, 50e-3, 10e-3)
    isink = setting.copy()
    for index, share, delay in bumps:
        at = returns[index] + delay
        isink = np.where((time > at) & (time < at + 0.2e-6), share * setting, isink)
    for start, stop, current in extra:
        isink = np.where((time > start) & (time < stop), current, isink)
    nok = np.where(vdd < 2.1, 1.8, 0.0)
    fault = np.zeros_like(time) if fault is None else fault
    gate = np.full_like(time, 2.0) if gate is None else gate(time)
    write_wrdata(path / "dips.dat", time, isink, vdd, range_pin, np.full_like(time, cathode), nok, fault, gate)
    return time


def test_dips_known_peak(tmp_path, capsys):
    dips_record(tmp_path, bumps=[(2, 1.3, 5e-6)])
    post.bench_dips(str(tmp_path))
    out = capsys.readouterr().out
    assert "dip_50ma_2us_1v2_peak_pct = 130.000" in out
    assert "dip_50ma_1us_1v2_peak_pct = 100.000" in out
    assert "peak_pct = 130.000" in out
    assert "fault_flag = 0" in out


def test_dips_setting_of_each_range(tmp_path, capsys):
    dips_record(tmp_path, bumps=[(9, 1.15, 1e-6)])
    post.bench_dips(str(tmp_path))
    out = capsys.readouterr().out
    assert "dip_10ma_2us_2v0_peak_pct = 115.000" in out
    assert "peak_pct = 115.000" in out


def test_dips_worst_either_order(tmp_path, capsys):
    for bumps in ([(1, 1.25, 1e-6), (10, 1.1, 1e-6)], [(1, 1.1, 1e-6), (10, 1.25, 1e-6)]):
        dips_record(tmp_path, bumps=bumps)
        post.bench_dips(str(tmp_path))
        assert "peak_pct = 125.000" in capsys.readouterr().out


def test_dips_peak_before_the_return_is_not_judged(tmp_path, capsys):
    dips_record(tmp_path, bumps=[(4, 1.5, -3e-6)])
    post.bench_dips(str(tmp_path))
    out = capsys.readouterr().out
    assert "dip_50ma_6us_1v2_peak_pct = 100.000" in out


def test_dips_window_ends_at_the_range_change(tmp_path, capsys):
    dips_record(tmp_path, extra=[(100e-6, 100.2e-6, 70e-3)])
    post.bench_dips(str(tmp_path))
    assert "peak_pct = 100.000" in capsys.readouterr().out
    dips_record(tmp_path, extra=[(90e-6, 90.2e-6, 70e-3)])
    post.bench_dips(str(tmp_path))
    assert "dip_50ma_6us_2v0_peak_pct = 140.000" in capsys.readouterr().out


def test_dips_fault_flag(tmp_path, capsys):
    time = np.arange(0, 188e-6, 20e-9)
    dips_record(tmp_path, fault=np.where(time > 150e-6, 1.8, 0.0))
    post.bench_dips(str(tmp_path))
    assert "fault_flag = 1" in capsys.readouterr().out


def test_dips_gate_peak_anywhere_in_the_run(tmp_path, capsys):
    # The peak counts in either range and before the first dip.
    for first, second in ((4.9, 3.1), (3.1, 4.9)):
        dips_record(tmp_path, gate=lambda time: np.where(time < 94e-6, first, second))
        post.bench_dips(str(tmp_path))
        assert "gate_peak_v = 4.9000" in capsys.readouterr().out
    dips_record(tmp_path, gate=lambda time: np.where(time < 1e-6, 5.6, 2.0))
    post.bench_dips(str(tmp_path))
    assert "gate_peak_v = 5.6000" in capsys.readouterr().out


def test_dips_missing_gate(tmp_path):
    dips_record(tmp_path)
    data = np.loadtxt(tmp_path / "dips.dat")
    np.savetxt(tmp_path / "dips.dat", data[:, :-2])
    with pytest.raises(post.BenchDataError):
        post.bench_dips(str(tmp_path))


def test_dips_count_and_depth(tmp_path):
    dips_record(tmp_path, count=11)
    with pytest.raises(post.BenchDataError):
        post.bench_dips(str(tmp_path))
    depths = [depth for _, _, depth in post.DIPS]
    depths[3] = 1.6
    dips_record(tmp_path, depths=depths)
    with pytest.raises(post.BenchDataError):
        post.bench_dips(str(tmp_path))


def test_dips_cathode_off_target(tmp_path):
    dips_record(tmp_path, cathode=1.2)
    with pytest.raises(post.BenchDataError):
        post.bench_dips(str(tmp_path))


def test_dips_missing_and_garbled(tmp_path):
    with pytest.raises(post.BenchDataError):
        post.bench_dips(str(tmp_path))
    (tmp_path / "dips.dat").write_text("0 1 0 3.6\n")
    with pytest.raises(post.BenchDataError):
        post.bench_dips(str(tmp_path))


RECOVERY_TIME = np.linspace(0, 60e-6, 60001)


RECOVERY_SAG = ([0, 10e-6, 10.1e-6, 14e-6, 15e-6, 40e-6, 40.1e-6, 44e-6, 45e-6, 60e-6],
                [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])


def recovery_record(path, isink, first_range=1.8, ishort=None, time=RECOVERY_TIME, sag=RECOVERY_SAG,
                    gate=None, cathode=None, vdd=None):
    """Two enable pulses, the first on the range that first_range sets: a
    short from 2 us to 6 us and a sag from 10 us, returning from 14 us to
    15 us, in the first, the same 30 us later in the second. The gate sits at
    2 V, the cathode at 1 V and VDD at 3.6 V unless given."""
    short = np.where(((time > 2e-6) & (time < 6e-6)) | ((time > 32e-6) & (time < 36e-6)), 1.0, 0.0)
    sag = np.interp(time, *sag)
    if ishort is None:
        ishort = np.where(short > 0, 0.44, 0.0)
    rng = np.where(time < 29e-6, first_range, 1.8 - first_range)
    en = np.where(((time > 1e-6) & (time < 28e-6)) | ((time > 31e-6) & (time < 59e-6)), 1.8, 0.0)
    gate = np.full_like(time, 2.0) if gate is None else gate
    cathode = np.full_like(time, 1.0) if cathode is None else cathode
    vdd = np.full_like(time, 3.6) if vdd is None else vdd
    write_wrdata(path / "recovery.dat", time, isink, ishort, short, sag, np.zeros_like(time), rng, en,
                 gate, cathode, vdd)


def recovery_sink(first, second, events):
    """Sink current of first then second amperes, with (start, stop, value)
    events laid over it."""
    isink = np.where(RECOVERY_TIME < 30e-6, first, second)
    for start, stop, value in events:
        isink = np.where((RECOVERY_TIME > start) & (RECOVERY_TIME < stop), value, isink)
    return isink


def test_recovery_known_answer(tmp_path, capsys):
    isink = recovery_sink(50e-3, 10e-3, [(6.5e-6, 6.6e-6, 200e-3), (7.9e-6, 10e-6, 52e-3),
                                         (15.5e-6, 15.6e-6, 75e-3), (16.9e-6, 28e-6, 48e-3),
                                         (20e-6, 20.1e-6, 53.5e-3),
                                         (36.5e-6, 36.6e-6, 30e-3), (37.9e-6, 40e-6, 10.3e-3),
                                         (45.5e-6, 45.6e-6, 11e-3), (46.9e-6, 59e-6, 9.9e-3)])
    recovery_record(tmp_path, isink)
    post.bench_recovery(str(tmp_path))
    out = capsys.readouterr().out
    assert "peak_pct = 300.000" in out
    assert "peak_10ma_pct = 200.000" in out
    assert "back_50ma_err_pct = 4.000" in out
    assert "back_10ma_err_pct = 3.000" in out
    assert "back_err_pct = 4.000" in out
    assert "short_50ma_ma = 440.00" in out
    assert "sag_peak_pct = 50.000" in out
    assert "sag_peak_10ma_pct = 10.000" in out
    assert "sag_back_err_pct = 4.000" in out
    assert "hold_50ma_err_pct = 7.000" in out
    assert "hold_10ma_err_pct = 3.000" in out
    assert "hold_err_pct = 7.000" in out
    assert "return_peak_pct = 150.000" in out
    assert "return_peak_10ma_pct = 110.000" in out
    assert "gate_peak_v = 2.0000" in out
    assert "gate_over_vdd_mv = -1600.0" in out
    assert "cathode_peak_v = 1.0000" in out
    assert "fault_flag = 0" in out


def test_recovery_worst_in_either_order(tmp_path, capsys):
    # The same two ranges with the 10 mA pulse first: the worst still wins.
    isink = recovery_sink(10e-3, 50e-3, [(7.9e-6, 10e-6, 10.6e-3), (37.9e-6, 40e-6, 51e-3),
                                         (46.9e-6, 59e-6, 49.5e-3)])
    recovery_record(tmp_path, isink, first_range=0.0)
    post.bench_recovery(str(tmp_path))
    out = capsys.readouterr().out
    assert "back_err_pct = 6.000" in out
    assert "back_50ma_err_pct = 2.000" in out
    assert "sag_back_err_pct = 1.000" in out
    assert "hold_err_pct = 6.000" in out


def test_recovery_sign_of_the_error(tmp_path, capsys):
    recovery_record(tmp_path, recovery_sink(45e-3, 9e-3, []))
    post.bench_recovery(str(tmp_path))
    out = capsys.readouterr().out
    assert "peak_pct = -10.000" in out
    assert "back_err_pct = 10.000" in out
    assert "hold_err_pct = 10.000" in out


def test_sag_edges_known_instants():
    time = np.linspace(0, 60e-6, 60001)
    spans = post.sag_edges(time, np.interp(time, *RECOVERY_SAG))
    expected = [(10.001e-6, 14.01e-6, 14.99e-6), (40.001e-6, 44.01e-6, 44.99e-6)]
    assert np.allclose(spans, expected, rtol=0, atol=1e-10)
    # A shallower second sag has its own bottom, and a ragged bottom its
    # first rise.
    shallow = np.interp(time, RECOVERY_SAG[0], [0, 0, 1.2, 1.2, 0, 0, 0.6, 0.6, 0, 0])
    assert post.sag_edges(time, shallow)[1][1] == pytest.approx(44.02e-6, abs=1e-10)
    ragged = np.interp(time, [0, 10e-6, 10.1e-6, 12e-6, 12.1e-6, 12.2e-6, 14e-6, 15e-6, 60e-6],
                       [0, 0, 1.2, 1.2, 1.0, 1.2, 1.2, 0, 0])
    assert post.sag_edges(time, ragged)[0][1] == pytest.approx(12.006e-6, abs=1e-10)


def test_sag_edges_without_a_return():
    time = np.linspace(0, 60e-6, 60001)
    with pytest.raises(post.BenchDataError):
        post.sag_edges(time, np.interp(time, [0, 10e-6, 10.1e-6, 60e-6], [0, 0, 1.2, 1.2]))
    with pytest.raises(post.BenchDataError):
        post.sag_edges(time, np.zeros_like(time))


def test_recovery_return_peak_from_the_start_of_the_edge(tmp_path, capsys):
    # 50 mA first: 3.2 times the setting halfway down the return edge, where
    # the end-of-edge figure does not look, and a higher bump during the flat
    # sag, before the edge starts, which no figure of the sag counts.
    isink = recovery_sink(50e-3, 10e-3, [(12e-6, 12.1e-6, 400e-3), (14.5e-6, 14.6e-6, 160e-3),
                                         (44.2e-6, 44.3e-6, 13e-3)])
    recovery_record(tmp_path, isink)
    post.bench_recovery(str(tmp_path))
    out = capsys.readouterr().out
    assert "return_peak_50ma_pct = 320.000" in out
    assert "return_peak_10ma_pct = 130.000" in out
    assert "return_peak_pct = 320.000" in out
    assert "sag_peak_50ma_pct = 0.000" in out


def test_recovery_return_peak_window_ends_2us_after_the_edge(tmp_path, capsys):
    isink = recovery_sink(50e-3, 10e-3, [(16.9e-6, 16.95e-6, 55e-3), (17.1e-6, 17.2e-6, 90e-3),
                                         (44.02e-6, 44.03e-6, 21e-3), (43.9e-6, 44.0e-6, 40e-3)])
    recovery_record(tmp_path, isink)
    post.bench_recovery(str(tmp_path))
    out = capsys.readouterr().out
    assert "return_peak_50ma_pct = 110.000" in out
    assert "return_peak_10ma_pct = 210.000" in out


def test_recovery_return_peak_worst_either_order(tmp_path, capsys):
    for first, events in ((50e-3, [(14.5e-6, 14.6e-6, 70e-3), (44.5e-6, 44.6e-6, 12e-3)]),
                          (10e-3, [(14.5e-6, 14.6e-6, 12e-3), (44.5e-6, 44.6e-6, 70e-3)])):
        second = 60e-3 - first
        recovery_record(tmp_path, recovery_sink(first, second, events), first_range=1.8 if first > 20e-3 else 0.0)
        post.bench_recovery(str(tmp_path))
        out = capsys.readouterr().out
        assert "return_peak_50ma_pct = 140.000" in out
        assert "return_peak_10ma_pct = 120.000" in out
        assert "return_peak_pct = 140.000" in out
    for first, events in ((50e-3, [(14.5e-6, 14.6e-6, 55e-3), (44.5e-6, 44.6e-6, 25e-3)]),
                          (10e-3, [(14.5e-6, 14.6e-6, 25e-3), (44.5e-6, 44.6e-6, 55e-3)])):
        recovery_record(tmp_path, recovery_sink(first, 60e-3 - first, events),
                        first_range=1.8 if first > 20e-3 else 0.0)
        post.bench_recovery(str(tmp_path))
        assert "return_peak_pct = 250.000" in capsys.readouterr().out


def test_recovery_gate_and_cathode_peaks(tmp_path, capsys):
    # VDD is 5.5 V in the first half and 2.7 V in the second, so the gate's
    # highest point and its largest excess over VDD can lie apart.
    time = RECOVERY_TIME
    isink = recovery_sink(50e-3, 10e-3, [])
    vdd = np.where(time < 30e-6, 5.5, 2.7)
    for first, second, over in ((5.2, 3.0, 300.0), (3.0, 5.2, 2500.0)):
        gate = np.where(time < 30e-6, first, 2.0)
        gate[(time > 36e-6) & (time < 36.2e-6)] = second
        recovery_record(tmp_path, isink, gate=gate, vdd=vdd)
        post.bench_recovery(str(tmp_path))
        out = capsys.readouterr().out
        assert "gate_peak_v = 5.2000" in out
        assert f"gate_over_vdd_mv = {over:.1f}" in out
    for first, second in ((8.6, 9.7), (9.7, 8.6)):
        cathode = np.full_like(time, 1.0)
        cathode[(time > 6e-6) & (time < 6.1e-6)] = first
        cathode[(time > 36e-6) & (time < 36.1e-6)] = second
        recovery_record(tmp_path, isink, cathode=cathode)
        post.bench_recovery(str(tmp_path))
        assert "cathode_peak_v = 9.7000" in capsys.readouterr().out

    # A gate that runs away before the first enable counts as well.
    recovery_record(tmp_path, isink, gate=np.where(time < 0.5e-6, 6.0, 2.0), vdd=vdd)
    post.bench_recovery(str(tmp_path))
    assert "gate_peak_v = 6.0000" in capsys.readouterr().out


def test_recovery_without_a_return_edge(tmp_path):
    sag = ([0, 10e-6, 10.1e-6, 14e-6, 15e-6, 40e-6, 40.1e-6, 60e-6], [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    recovery_record(tmp_path, recovery_sink(50e-3, 10e-3, []), sag=sag)
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))


def test_recovery_missing_gate(tmp_path):
    recovery_record(tmp_path, recovery_sink(50e-3, 10e-3, []))
    data = np.loadtxt(tmp_path / "recovery.dat")
    np.savetxt(tmp_path / "recovery.dat", data[:, :-6])
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))
    np.savetxt(tmp_path / "recovery.dat", np.hstack([data[:, :14], data[:, 16:]]))
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))


def test_recovery_record_too_short(tmp_path):
    time = RECOVERY_TIME[RECOVERY_TIME < 40.5e-6]
    recovery_record(tmp_path, np.full_like(time, 50e-3), time=time)
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))


def test_recovery_both_shorts_on_one_range(tmp_path):
    recovery_record(tmp_path, recovery_sink(50e-3, 50e-3, []), first_range=1.8)
    data = np.loadtxt(tmp_path / "recovery.dat")
    data[:, 11] = 1.8
    np.savetxt(tmp_path / "recovery.dat", data)
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))


def test_recovery_garbled(tmp_path):
    (tmp_path / "recovery.dat").write_text("0 1 0 2\n")
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))


def test_recovery_missing(tmp_path):
    with pytest.raises(post.BenchDataError):
        post.bench_recovery(str(tmp_path))


# ---------------------------------------------------------------------------
# Netlists and raw files
# ---------------------------------------------------------------------------

def test_flat_mosfets_names():
    with open(os.path.join(CASES, "netlist_small.spice")) as handle:
        cells = post.read_subcircuits([handle.read()])
    found = post.flat_mosfets(cells, "top", "xdut", ["a", "b", "0"])
    assert ("xdut.xl1.xm1", "a", "b", "0", "0", "sky130_fd_pr__nfet_g5v0d10v5") in found
    assert ("xdut.xm2", "b", "0", "0", "0", "sky130_fd_pr__pfet_g5v0d10v5") in found
    assert len(found) == 2


def test_flat_mosfets_port_count():
    with open(os.path.join(CASES, "netlist_small.spice")) as handle:
        cells = post.read_subcircuits([handle.read()])
    with pytest.raises(post.BenchDataError):
        post.flat_mosfets(cells, "top", "xdut", ["a", "b"])


def test_read_ascii_raw_and_gate_stress():
    vectors = post.read_ascii_raw(os.path.join(CASES, "small.raw"))
    assert list(vectors["a"]) == [1.0, 2.0, -6.0]
    assert list(post.probe_current(vectors, "vprobe")) == [1e-6, 3e-6, -2e-6]
    mosfets = [("xdut.m1", "0", "a", "0", "0", "nfet"), ("xdut.m2", "a", "0", "a", "0", "nfet")]
    assert post.gate_stress(vectors, mosfets) == (6.0, "xdut.m1")


def test_gate_stress_needs_a_device():
    vectors = post.read_ascii_raw(os.path.join(CASES, "small.raw"))
    with pytest.raises(post.BenchDataError):
        post.gate_stress(vectors, [])


def test_read_ascii_raw_truncated(tmp_path):
    text = open(os.path.join(CASES, "small.raw")).read().rsplit("\n", 3)[0]
    path = tmp_path / "cut.raw"
    path.write_text(text)
    with pytest.raises(post.BenchDataError):
        post.read_ascii_raw(str(path))


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "function"]) == 1
    assert post.main(["post.py", "nothing"]) == 2


def test_gate_stress_drain_only():
    vectors = post.read_ascii_raw(os.path.join(CASES, "small.raw"))
    mosfets = [("xdut.m1", "a", "0", "0", "0", "nfet")]
    assert post.gate_stress(vectors, mosfets) == (0.0, "xdut.m1")
    assert post.gate_stress(vectors, mosfets, ("drain",)) == (6.0, "xdut.m1")


# ---------------------------------------------------------------------------
# Standby and sleep
# ---------------------------------------------------------------------------

STANDBY_OPEN = [(12.25e-6, 34.25e-6), (54.25e-6, 74.25e-6)]
STANDBY_PULSES = [(44.25e-6, 48.25e-6), (84.25e-6, 88.25e-6)]


def standby_case(tmp_path, standby=(150e-6, 120e-6), sleep=(4e-6, 6e-6), taus=(0.3e-6, 0.2e-6),
                 bias_tau=0.5e-6, lead=10e-6, fault_at=None):
    """A standby bench record. standby holds the supply current on 50 mA then
    10 mA, sleep the current at the end of each sleep span, taus the time
    constants of the two wake-up steps and bias_tau that of IREG after
    IREF returns, lead after the first opening's end."""
    time = np.arange(0, 88.5e-6, 5e-9)
    iron = np.ones_like(time)
    opened = [(STANDBY_OPEN[0][0], STANDBY_PULSES[0][0] - lead), STANDBY_OPEN[1]]
    for start, stop in opened:
        iron[(time > start) & (time < stop)] = 0.0
    range_pin = np.where((time < 6.25e-6) | (time > 49.25e-6), 1.8, 0.0)
    enable = np.zeros_like(time)
    isupply = np.full_like(time, 300e-6)
    isupply[time < 6.25e-6] = standby[0]
    isupply[(time >= 6.25e-6) & (time < 12.25e-6)] = standby[1]
    isink = np.zeros_like(time)
    ireg = np.full_like(time, 10e-6)
    for (start, stop), current in zip(opened, sleep):
        inside = (time > start) & (time < stop)
        isupply[inside] = current
        isink[inside] = 0.2e-6
        ireg[inside] = 0.0
        after = time >= stop
        ireg[after] = 10e-6 * (1 - np.exp(-(time[after] - stop) / bias_tau))
    for (rise, fall), tau, setting in zip(STANDBY_PULSES, taus, (10e-3, 50e-3)):
        inside = (time > rise) & (time < fall)
        enable[inside] = 1.8
        isink[inside] = setting * (1 - np.exp(-(time[inside] - rise) / tau))
    fault = np.zeros_like(time)
    if fault_at is not None:
        fault[time > fault_at] = 1.8
    write_wrdata(tmp_path / "standby.dat", time, isupply, isink, enable, range_pin, fault, iron, ireg)


def test_standby_known_answers(tmp_path, capsys):
    standby_case(tmp_path)
    post.bench_standby(str(tmp_path))
    figures = fault_figures(capsys.readouterr().out)
    assert figures["standby_50ma_ua"] == pytest.approx(150.0, abs=0.01)
    assert figures["standby_10ma_ua"] == pytest.approx(120.0, abs=0.01)
    assert figures["standby_ua"] == pytest.approx(150.0, abs=0.01)
    assert figures["sleep_10ma_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["sleep_ua"] == pytest.approx(6.0, abs=0.01)
    assert figures["off_ua"] == pytest.approx(0.2, abs=0.001)
    assert figures["fault_flag"] == 0
    assert figures["wake_settle_10ma_us"] == pytest.approx(0.3 * math.log(20), abs=0.01)
    assert figures["wake_settle_us"] == pytest.approx(0.3 * math.log(20), abs=0.01)
    assert figures["wake_overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["bias_start_10ma_us"] == pytest.approx(0.5 * math.log(20), abs=0.01)


def test_standby_worst_either_order(tmp_path, capsys):
    standby_case(tmp_path, standby=(120e-6, 150e-6), sleep=(6e-6, 4e-6), taus=(0.2e-6, 0.3e-6))
    post.bench_standby(str(tmp_path))
    figures = fault_figures(capsys.readouterr().out)
    assert figures["standby_ua"] == pytest.approx(150.0, abs=0.01)
    assert figures["sleep_ua"] == pytest.approx(6.0, abs=0.01)
    assert figures["wake_settle_us"] == pytest.approx(0.3 * math.log(20), abs=0.01)


def test_standby_fault_flag(tmp_path, capsys):
    standby_case(tmp_path, fault_at=60e-6)
    post.bench_standby(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["fault_flag"] == 1


def test_standby_iref_late(tmp_path):
    standby_case(tmp_path, lead=5e-6)
    with pytest.raises(post.BenchDataError):
        post.bench_standby(str(tmp_path))


def test_standby_missing_file(tmp_path):
    with pytest.raises(post.BenchDataError):
        post.bench_standby(str(tmp_path))


def test_state_spans_in_order():
    time = np.linspace(0, 10, 101)
    control = np.where((time > 2) & (time < 5), 0.0, 1.0)
    low, high = post.state_spans(time, control)
    assert len(low) == 1 and low[0] == pytest.approx((2.05, 4.95), abs=1e-6)
    assert len(high) == 2


# ---------------------------------------------------------------------------
# Trickle trip
# ---------------------------------------------------------------------------

def trickle_sweep(share, balance, trip, slope=40e-6, vdd=3.6):
    gate = slope * (balance - share) + np.where(share < trip, 10e-6, 0.0)
    output = np.where(share < trip, 0.1, vdd - 0.1)
    return gate, output


def trickle_case(tmp_path, trips=((1.01, 0.98), (1.0, 0.97)), up_shift=0.0):
    for name, shift in (("down", 0.0), ("up", up_shift)):
        share = np.arange(1.06, 0.8999, -0.0005) if name == "down" else np.arange(0.90, 1.0601, 0.0005)
        (b10, t10), (b50, t50) = trips
        g10, p10 = trickle_sweep(share, b10, t10 + shift)
        g50, p50 = trickle_sweep(share, b50, t50, slope=150e-6)
        write_wrdata(tmp_path / f"trickle_{name}.dat", share, g10, g50, p10, p50, np.full_like(share, 3.6))


def test_trickle_known_drop(tmp_path, capsys):
    trickle_case(tmp_path)
    post.bench_trickle(str(tmp_path))
    figures = fault_figures(capsys.readouterr().out)
    assert figures["trip_10ma_pct"] == pytest.approx(0.03 / 1.01 * 100, abs=0.06)
    assert figures["trip_50ma_pct"] == pytest.approx(3.0, abs=0.06)


def test_trickle_worst_either_order(tmp_path, capsys):
    trickle_case(tmp_path, trips=((1.0, 0.95), (1.0, 0.98)))
    post.bench_trickle(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["trip_pct"] == pytest.approx(5.0, abs=0.06)
    trickle_case(tmp_path, trips=((1.0, 0.98), (1.0, 0.95)))
    post.bench_trickle(str(tmp_path))
    assert fault_figures(capsys.readouterr().out)["trip_pct"] == pytest.approx(5.0, abs=0.06)


def test_trickle_sweeps_disagree(tmp_path):
    trickle_case(tmp_path, up_shift=0.005)
    with pytest.raises(post.BenchDataError):
        post.bench_trickle(str(tmp_path))


def test_trickle_on_at_balance(tmp_path):
    trickle_case(tmp_path, trips=((1.0, 1.01), (1.0, 0.97)))
    with pytest.raises(post.BenchDataError):
        post.bench_trickle(str(tmp_path))


def test_trickle_never_trips(tmp_path):
    trickle_case(tmp_path, trips=((1.0, 0.85), (1.0, 0.97)))
    with pytest.raises(post.BenchDataError):
        post.bench_trickle(str(tmp_path))


def test_trickle_missing_sweep(tmp_path):
    trickle_case(tmp_path)
    os.remove(tmp_path / "trickle_up.dat")
    with pytest.raises(post.BenchDataError):
        post.bench_trickle(str(tmp_path))
