# ---------------------------------------------------------------------------
# test_flow.py  Known answers for the figures of the timer's OpenROAD flow
# ---------------------------------------------------------------------------
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import flow_figures  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROUTE = os.path.join(CASES, "flow_route.log")
ROUTE_LEFT = os.path.join(CASES, "flow_route_left.log")
ROUTE_UNFINISHED = os.path.join(CASES, "flow_route_unfinished.log")
TIMING = os.path.join(CASES, "flow_timing.rpt")
TIMING_TIGHT = os.path.join(CASES, "flow_timing_tight.rpt")


def read(path):
    with open(path) as handle:
        return handle.read()


def blocks(text):
    """The report's paths, each from its 'Startpoint:', and no worst lines."""
    text = re.sub(r"^worst slack.*\n", "", text, flags=re.M)
    return ["Startpoint:" + part for part in re.split(r"^Startpoint:", text, flags=re.M)[1:]]


def set_slack(block, value):
    verdict = "MET" if value >= 0 else "VIOLATED"
    return re.sub(r"^\s*\S+\s+slack \(\w+\)", f"{value:14.4f}   slack ({verdict})", block, flags=re.M)


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def test_route_known_answer():
    # 2, 1, then 0 violations over three iterations, no antenna nets
    assert flow_figures.route_violations(read(ROUTE)) == 0


def test_route_last_counts_and_antennas_add():
    # the last of 7 and 3 DRC violations, plus the last of 4 and 2 antenna nets
    assert flow_figures.route_violations(read(ROUTE_LEFT)) == 5


def test_route_drc_report_counts_when_larger():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n"
    assert flow_figures.route_violations(read(ROUTE), report) == 2
    assert flow_figures.route_violations(read(ROUTE), "") == 0


def test_route_unfinished_fails():
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.route_violations(read(ROUTE_UNFINISHED))


def test_route_garbled_fails():
    # the last count unreadable: an earlier one must not stand in
    text = read(ROUTE).replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.route_violations(text)
    text = read(ROUTE_LEFT).replace("Found 2 net violations", "Found two net violations")
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.route_violations(text)
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.route_violations("")


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def test_timing_known_answer():
    text = read(TIMING)
    assert flow_figures.worst_slack(text, "max") == pytest.approx(598.6411)
    assert flow_figures.worst_slack(text, "min") == pytest.approx(0.6227)


@pytest.mark.parametrize("path_type", ["max", "min"])
@pytest.mark.parametrize("first, second", [(3.5, 1.25), (1.25, 3.5)])
def test_timing_worst_of_unequal_in_both_orders(path_type, first, second):
    mine = [b for b in blocks(read(TIMING)) if f"Path Type: {path_type}" in b]
    others = [b for b in blocks(read(TIMING)) if f"Path Type: {path_type}" not in b]
    assert len(mine) == 2
    text = "".join([set_slack(mine[0], first), set_slack(mine[1], second)] + others)
    assert flow_figures.worst_slack(text, path_type) == pytest.approx(1.25)


def test_timing_violated_slack_is_worst():
    parts = blocks(read(TIMING))
    parts[2] = set_slack(parts[2], -0.1234)
    text = "".join(parts)
    assert "slack (VIOLATED)" in text
    assert flow_figures.worst_slack(text, "min") == pytest.approx(-0.1234)
    assert flow_figures.worst_slack(text, "max") == pytest.approx(598.6411)


def test_timing_worst_line_counts():
    # report_worst_slack below every path's slack: the line stands
    text = read(TIMING).replace("worst slack min 0.6227", "worst slack min 0.5000")
    assert flow_figures.worst_slack(text, "min") == pytest.approx(0.5)


def test_timing_slack_line_missing_fails():
    text = read(TIMING).replace("0.6227   slack (MET)", "")
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.worst_slack(text, "min")


def test_timing_garbled_slack_fails():
    text = read(TIMING).replace("598.6411   slack (MET)", "598.6x11   slack (MET)")
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.worst_slack(text, "max")


def test_timing_verdict_against_sign_fails():
    text = read(TIMING).replace("0.6227   slack (MET)", "-0.6227   slack (MET)")
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.worst_slack(text, "min")


def test_timing_garbled_worst_line_fails():
    text = read(TIMING).replace("worst slack max 598.6411", "worst slack max 5x8")
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.worst_slack(text, "max")


def test_timing_no_paths_fails():
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.worst_slack("No paths found.\n", "max")
    only_max = "".join(b for b in blocks(read(TIMING)) if "Path Type: max" in b)
    assert flow_figures.worst_slack(only_max, "max") == pytest.approx(598.6411)
    with pytest.raises(flow_figures.FlowFigureError):
        flow_figures.worst_slack(only_max, "min")


# ---------------------------------------------------------------------------
# The command
# ---------------------------------------------------------------------------

def test_command_prints_five_figures(capsys):
    assert flow_figures.main(["--route-log", ROUTE, "--slow", TIMING, "--fast", TIMING]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0",
        "setup_slack_slow_ns = 598.6411",
        "hold_slack_slow_ns = 0.6227",
        "setup_slack_fast_ns = 598.6411",
        "hold_slack_fast_ns = 0.6227",
    ]


@pytest.mark.parametrize("which", ["route", "slow", "fast"])
def test_command_missing_input_prints_nothing(tmp_path, capsys, which):
    paths = {"route": ROUTE, "slow": TIMING, "fast": TIMING}
    paths[which] = str(tmp_path / "none")
    code = flow_figures.main(["--route-log", paths["route"], "--slow", paths["slow"], "--fast", paths["fast"]])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "missing" in captured.err


def test_command_empty_report_fails(tmp_path, capsys):
    empty = tmp_path / "empty.rpt"
    empty.write_text("\n")
    assert flow_figures.main(["--route-log", ROUTE, "--slow", TIMING, "--fast", str(empty)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("slow", [[TIMING, TIMING_TIGHT], [TIMING_TIGHT, TIMING]])
def test_command_takes_the_worst_of_two_corners_in_both_orders(capsys, slow):
    assert flow_figures.main(["--route-log", ROUTE, "--slow"] + slow + ["--fast", TIMING]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 597.1200" in lines
    assert "hold_slack_slow_ns = 0.3100" in lines
    assert "hold_slack_fast_ns = 0.6227" in lines

