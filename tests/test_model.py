# ---------------------------------------------------------------------------
# test_model.py  Tests of the model bench's parameter figures
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import model_bench as bench  # noqa: E402
from post import BenchDataError  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ---------------------------------------------------------------------------
# Regulated current
# ---------------------------------------------------------------------------

def test_regulated_fit_known_answer_from_a_falling_sweep():
    cathode = np.linspace(2.1, 0.02, 105)
    isink = 10.1e-3 * (1.0 + 0.02 * (cathode - 1.0))
    error, slope = bench.regulated_fit(cathode, isink, 10e-3, 0.4, 2.1)
    assert error == pytest.approx(0.01, abs=1e-6)
    assert slope == pytest.approx(0.02, rel=1e-3)


def test_regulated_fit_keeps_the_sign_of_a_low_current():
    cathode = np.linspace(0.02, 2.1, 105)
    isink = 9.8e-3 * (1.0 - 0.01 * (cathode - 1.0))
    error, slope = bench.regulated_fit(cathode, isink, 10e-3, 0.4, 2.1)
    assert error == pytest.approx(-0.02, abs=1e-6)
    assert slope == pytest.approx(-0.01, rel=1e-3)


def test_regulated_fit_fails_on_a_short_sweep():
    cathode = np.linspace(0.5, 2.1, 50)
    with pytest.raises(BenchDataError):
        bench.regulated_fit(cathode, np.full(50, 10e-3), 10e-3, 0.4, 2.1)


def test_regulated_fit_fails_with_no_current():
    cathode = np.linspace(0.02, 2.1, 50)
    with pytest.raises(BenchDataError):
        bench.regulated_fit(cathode, np.zeros(50), 10e-3, 0.4, 2.1)


# ---------------------------------------------------------------------------
# Gate headroom and loss of regulation
# ---------------------------------------------------------------------------

def test_gate_drop_takes_the_least_headroom_in_both_orders():
    assert bench.gate_drop(np.array([0.9, 0.03, 0.5])) == pytest.approx(0.03)
    assert bench.gate_drop(np.array([0.5, 0.03, 0.9])[::-1]) == pytest.approx(0.03)


def test_gate_drop_fails_on_an_empty_sweep():
    with pytest.raises(BenchDataError):
        bench.gate_drop(np.array([]))


def test_lor_cathode_is_the_highest_flagged_point_in_both_orders():
    cathode = np.array([0.02, 0.06, 0.10, 0.14, 0.18])
    lor = np.array([1.8, 1.8, 1.8, 0.0, 0.0])
    assert bench.lor_cathode(cathode, lor) == pytest.approx(0.10)
    assert bench.lor_cathode(cathode[::-1], lor[::-1]) == pytest.approx(0.10)


def test_lor_cathode_is_zero_when_never_flagged():
    assert bench.lor_cathode(np.array([0.02, 0.5]), np.array([0.0, 0.0])) == 0.0


# ---------------------------------------------------------------------------
# Power FET
# ---------------------------------------------------------------------------

def test_square_law_known_answer():
    gate = np.linspace(0.5, 3.0, 251)
    drain = 0.2 / 2 * np.clip(gate - 0.7, 0.0, None) ** 2
    beta, threshold = bench.square_law(gate, drain, 10e-3, 50e-3)
    assert beta == pytest.approx(0.2, rel=1e-3)
    assert threshold == pytest.approx(0.7, abs=2e-3)


def test_square_law_fails_when_the_sweep_misses_the_high_current():
    gate = np.linspace(0.5, 1.2, 71)
    drain = 0.2 / 2 * np.clip(gate - 0.7, 0.0, None) ** 2
    with pytest.raises(BenchDataError):
        bench.square_law(gate, drain, 10e-3, 50e-3)


def test_square_law_fails_on_a_falling_current():
    gate = np.linspace(0.5, 3.0, 251)
    drain = 0.2 / 2 * np.clip(gate - 0.7, 0.0, None) ** 2
    drain[200] = 0.0
    with pytest.raises(BenchDataError):
        bench.square_law(gate, drain, 10e-3, 50e-3)


# ---------------------------------------------------------------------------
# Release and clamp
# ---------------------------------------------------------------------------

def synthetic_step(delay=100e-9, slew=2e6, final_gate=2.0, tau=300e-9, tau_off=80e-9):
    time = np.arange(0.0, 10e-6, 1e-9)
    on, off = 2e-6, 8e-6
    release = np.where((time >= on) & (time < off), 1.8, 0.0)
    start = on + delay
    gate = np.clip((time - start) * slew, 0.0, final_gate)
    gate = np.where(time >= off, final_gate * np.exp(-(time - off) / tau_off), gate)
    reach = start + final_gate / slew
    isink = np.where(time > reach, 50e-3 * (1.0 - 0.5 * np.exp(-(time - reach) / tau)),
                     50e-3 * 0.5 * np.clip((time - start) / (reach - start), 0.0, 1.0))
    isink = np.where(time >= off, 0.0, isink)
    return time, isink, gate, release


def test_step_figures_known_answer():
    time, isink, gate, release = synthetic_step()
    figures = bench.step_figures(time, isink, gate, release, 7e-6, 7.9e-6)
    assert figures["slew"] == pytest.approx(2e6, rel=0.01)
    assert figures["delay"] == pytest.approx(100e-9, abs=3e-9)
    assert figures["tau"] == pytest.approx(300e-9, rel=0.02)
    assert figures["tau_off"] == pytest.approx(80e-9, rel=0.03)


def test_step_figures_follow_a_doubled_time_constant_and_slew():
    time, isink, gate, release = synthetic_step(tau=600e-9, slew=4e6)
    figures = bench.step_figures(time, isink, gate, release, 7e-6, 7.9e-6)
    assert figures["tau"] == pytest.approx(600e-9, rel=0.02)
    assert figures["slew"] == pytest.approx(4e6, rel=0.01)


def test_step_figures_fail_without_a_release():
    time, isink, gate, _ = synthetic_step()
    with pytest.raises(BenchDataError):
        bench.step_figures(time, isink, gate, np.zeros_like(time), 7e-6, 7.9e-6)


# ---------------------------------------------------------------------------
# Supply monitor
# ---------------------------------------------------------------------------

def test_monitor_thresholds_known_answer():
    vdd = np.concatenate([np.linspace(1.5, 3.0, 1501), np.linspace(3.0, 1.5, 1501)])
    rising = np.arange(len(vdd)) < 1501
    nok = np.where(rising, np.where(vdd < 2.1, 1.8, 0.0), np.where(vdd < 1.95, 1.8, 0.0))
    on, off = bench.monitor_thresholds(vdd, nok)
    assert on == pytest.approx(2.1, abs=2e-3)
    assert off == pytest.approx(1.95, abs=2e-3)


def test_monitor_thresholds_fail_when_nok_starts_low():
    vdd = np.linspace(1.5, 3.0, 100)
    with pytest.raises(BenchDataError):
        bench.monitor_thresholds(vdd, np.zeros(100))


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def test_settled_currents_known_answer():
    time = np.arange(0.0, 40e-6, 10e-9)
    enable = np.where(((time > 5e-6) & (time < 15e-6)) | ((time > 25e-6) & (time < 35e-6)), 1.8, 0.0)
    isink = np.where(time < 20e-6, 10.1e-3, 49.5e-3) * (enable > 0.9)
    currents = bench.settled_currents(time, isink, enable)
    assert currents == pytest.approx([10.1e-3, 49.5e-3], rel=1e-3)


def test_settle_times_known_answer():
    time = np.arange(0.0, 40e-6, 10e-9)
    enable = np.where(((time > 5e-6) & (time < 15e-6)) | ((time > 25e-6) & (time < 35e-6)), 1.8, 0.0)
    level = np.where(time < 20e-6, 10e-3, 50e-3)
    ramp = np.clip((time % 20e-6 - 5e-6) / 2e-6, 0.0, 1.0)
    isink = level * ramp * (enable > 0.9)
    times = bench.settle_times(time, isink, enable)
    assert times == pytest.approx([1.9e-6, 1.9e-6], abs=2e-8)


def test_agreement_signs_and_worst_in_both_orders():
    differences, worst = bench.agreement([10.05e-3, 49.6e-3], [10.0e-3, 50.0e-3])
    assert differences == pytest.approx([0.5, -0.8])
    assert worst == pytest.approx(0.8)
    differences, worst = bench.agreement([49.6e-3, 10.05e-3], [50.0e-3, 10.0e-3])
    assert worst == pytest.approx(0.8)


def test_agreement_fails_on_missing_pulses():
    with pytest.raises(BenchDataError):
        bench.agreement([10e-3], [10e-3, 50e-3])


# ---------------------------------------------------------------------------
# Standard cells
# ---------------------------------------------------------------------------

def test_standard_cells_takes_the_named_subcircuits():
    text = bench.standard_cells(os.path.join(CASES, "cells_small.spice"), ("cell_b",))
    assert text.startswith(".subckt cell_b")
    assert "cell_a" not in text


def test_standard_cells_fails_on_a_missing_cell():
    with pytest.raises(BenchDataError):
        bench.standard_cells(os.path.join(CASES, "cells_small.spice"), ("cell_c",))


def test_standard_cells_fails_on_a_missing_library():
    with pytest.raises(BenchDataError):
        bench.standard_cells(os.path.join(CASES, "no_such_file.spice"), ("cell_a",))
