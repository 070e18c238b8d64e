# ---------------------------------------------------------------------------
# test_plots.py  Known answers for the datasheet plot data
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402
from plots import BenchDataError  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


def pulses():
    time, data = plots.post.read_wrdata(case("pulses.dat"), ["en"])
    return time, data["en"]


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def test_corner_labels():
    labels = plots.corner_labels(plots.read_limits(case("limits.toml")))
    assert labels["tt"] == "tt: 3.6 V, 27 \u00b0C"
    assert labels["slow"] == "slow: ss, 2.7 V, -40 \u00b0C"
    assert labels["fast"] == "fast: ff, 5.5 V, 85 \u00b0C"


def test_corner_labels_missing_corner():
    with pytest.raises(BenchDataError):
        plots.corner_labels(plots.read_limits(case("limits_missing.toml")))


def test_accuracy_limits():
    assert plots.accuracy_limits(plots.read_limits(case("limits.toml"))) == {"10ma": 6.0, "50ma": 4.5}


def test_accuracy_limits_missing_row():
    with pytest.raises(BenchDataError):
        plots.accuracy_limits(plots.read_limits(case("limits_missing.toml")))


def test_read_limits_missing_or_garbled():
    with pytest.raises(BenchDataError):
        plots.read_limits(case("none.toml"))
    with pytest.raises(BenchDataError):
        plots.read_limits(case("limits_garbled.toml"))


# ---------------------------------------------------------------------------
# Compliance sweep
# ---------------------------------------------------------------------------

def test_read_sweep_sorts_by_cathode():
    cathode, current = plots.read_sweep(case("sweep.dat"))
    assert list(cathode) == [0.4, 0.8, 1.2]
    assert list(current) == [10.0e-3, 10.2e-3, 10.1e-3]


def test_read_sweep_garbled():
    with pytest.raises(BenchDataError):
        plots.read_sweep(case("sweep_garbled.dat"))


def test_read_sweep_missing():
    with pytest.raises(BenchDataError):
        plots.read_sweep(case("none.dat"))


# ---------------------------------------------------------------------------
# Enable edges
# ---------------------------------------------------------------------------

def test_named_edge():
    time, enable = pulses()
    assert plots.named_edge(time, enable, ["a", "b", "c"], "b") == pytest.approx(4.05)
    assert plots.named_edge(time, enable, ["a", "b", "c"], "c") == pytest.approx(7.05)


def test_named_edge_wrong_count():
    time, enable = pulses()
    with pytest.raises(BenchDataError):
        plots.named_edge(time, enable, ["a", "b"], "b")


def test_named_edge_unknown_name():
    time, enable = pulses()
    with pytest.raises(BenchDataError):
        plots.named_edge(time, enable, ["a", "b", "c"], "d")


def test_edge_window():
    time, enable = pulses()
    offset, signal = plots.edge_window(time, enable, 4.05, 1.0, 1.0)
    assert offset == pytest.approx([-0.05, 0.05, 0.95])
    assert list(signal) == [0.0, 1.8, 1.8]


def test_edge_window_outside_record():
    time, enable = pulses()
    with pytest.raises(BenchDataError):
        plots.edge_window(time, enable, 1.05, 2.0, 1.0)
    with pytest.raises(BenchDataError):
        plots.edge_window(time, enable, 9.0, 1.0, 2.0)


def test_edge_window_too_few_points():
    time, enable = pulses()
    with pytest.raises(BenchDataError):
        plots.edge_window(time, enable, 3.0, 0.5, 0.5)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def test_loop_response_known_gain():
    frequency, gain = plots.loop_response(case("loop"))
    assert list(frequency) == [1e3, 1e4]
    assert gain == pytest.approx(np.array([4.0, 1.0]))


def test_loop_response_frequency_mismatch():
    with pytest.raises(BenchDataError):
        plots.loop_response(case("shifted"))


def test_loop_response_garbled():
    with pytest.raises(BenchDataError):
        plots.loop_response(case("garbled"))


def test_loop_response_missing():
    with pytest.raises(BenchDataError):
        plots.loop_response(case("none"))


def test_worst_case_either_order():
    assert plots.worst_case({"range0": 57.1, "range1": 72.8}) == "range0"
    assert plots.worst_case({"range1": 72.8, "range0": 57.1}) == "range0"
    assert plots.worst_case({"range0": 72.8, "range1": 57.1}) == "range1"
    with pytest.raises(BenchDataError):
        plots.worst_case({})


def test_case_label():
    assert plots.case_label("range1_cathode0_1u") == "50 mA, K at 0.4 V, 1 uH"
    assert plots.case_label("range0_cathode1_10n") == "10 mA, K at VDD - 1.5 V, 10 nH"
    with pytest.raises(BenchDataError):
        plots.case_label("range2_cathode0_1u")
    with pytest.raises(BenchDataError):
        plots.case_label("range1_1u")


# ---------------------------------------------------------------------------
# Missing runs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["compliance", "enable", "loop_gain"])
def test_missing_runs_fail_without_a_plot(tmp_path, name):
    assert plots.main(["plots.py", "--runs", str(tmp_path), "--doc", str(tmp_path), name]) == 1
    assert not any(path.suffix == ".png" for path in tmp_path.iterdir())


def test_garbled_sweep_fails_without_a_plot(tmp_path, capsys):
    for corner in plots.CORNERS:
        folder = tmp_path / "sink" / "spec" / "accuracy" / corner
        folder.mkdir(parents=True)
        for name in ("10ma", "50ma"):
            garbled = corner == "fast" and name == "50ma"
            source = case("sweep_garbled.dat" if garbled else "sweep.dat")
            (folder / f"accuracy_{name}.dat").write_text(open(source).read())
    assert plots.main(["plots.py", "--runs", str(tmp_path), "--doc", str(tmp_path), "compliance"]) == 1
    assert "fast/accuracy_50ma.dat" in capsys.readouterr().err
    assert not any(path.suffix == ".png" for path in tmp_path.iterdir())


# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------

def test_model_sweep_is_sorted_by_cathode():
    cathode, current = plots.read_model_sweep(case("model_sweep.dat"))
    assert cathode == pytest.approx([0.1, 0.2, 0.3])
    assert current == pytest.approx([8.0e-3, 9.5e-3, 9.9e-3])


def test_model_sweep_fails_when_missing_or_garbled():
    with pytest.raises(BenchDataError):
        plots.read_model_sweep(case("no_such_sweep.dat"))
    with pytest.raises(BenchDataError):
        plots.read_model_sweep(case("model_sweep_garbled.dat"))
