#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_figures.py  Figures from the flow's routing and timing reports
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys


class FlowFigureError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Router and antenna checker
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(.*?)\.?\s*$", re.M)
DRT_DONE = re.compile(r"\[INFO DRT-0198\]\s+Complete detail routing", re.M)
ANT_NETS = re.compile(r"\[(?:INFO|WARNING) ANT-0002\]\s+Found\s+(\S+)\s+net violations", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type\s*:", re.M)

# OpenSTA
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$", re.M)
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack\s+\((MET|VIOLATED)\)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.M)


def read_text(path, what):
    if not path or not os.path.isfile(path):
        raise FlowFigureError(f"{what} is missing: {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise FlowFigureError(f"{what} is empty: {path}")
    return text


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowFigureError(f"{what} is unreadable: {text!r}")
    return int(text)


def route_violations(log_text, drc_text=None):
    """Violations left by detailed routing, with antenna nets added.

    The router's last count is its final one. The DRC report, when given,
    holds one entry a violation, and the larger of the two counts stands.
    """
    counts = DRT_COUNT.findall(log_text)
    if not counts:
        raise FlowFigureError("the route log has no 'Number of violations' line")
    if not DRT_DONE.search(log_text):
        raise FlowFigureError("the route log does not show that detailed routing completed")
    drc = count(counts[-1], "the router's last violation count")
    if drc_text is not None:
        drc = max(drc, len(DRC_ENTRY.findall(drc_text)))
    antennas = ANT_NETS.findall(log_text)
    antenna = count(antennas[-1], "the last antenna count") if antennas else 0
    return drc + antenna


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def path_slacks(report_text, path_type):
    """Slack of each path of one type in a report_checks report.

    'max' covers setup and recovery, 'min' hold and removal.
    """
    if path_type not in ("max", "min"):
        raise ValueError(path_type)
    slacks = []
    for block in re.split(r"^Startpoint:", report_text, flags=re.M)[1:]:
        types = PATH_TYPE.findall(block)
        if len(types) != 1:
            raise FlowFigureError("a path in the timing report has no single 'Path Type' line")
        if types[0] != path_type:
            continue
        found = SLACK.findall(block)
        if len(found) != 1:
            raise FlowFigureError(f"a {path_type} path in the timing report has no single slack line")
        value, verdict = float(found[0][0]), found[0][1]
        if (verdict == "MET") != (value >= 0):
            raise FlowFigureError(f"slack {value} is marked {verdict}")
        slacks.append(value)
    return slacks


def worst_slack(report_text, path_type):
    """Least slack over the paths of one type and the 'worst slack' line."""
    if "No paths found" in report_text:
        raise FlowFigureError("the timing report found no paths")
    slacks = path_slacks(report_text, path_type)
    if not slacks:
        raise FlowFigureError(f"the timing report has no {path_type} path")
    for kind, value in WORST.findall(report_text):
        if kind != path_type:
            continue
        try:
            slacks.append(float(value))
        except ValueError:
            raise FlowFigureError(f"unreadable worst slack {kind}: {value}") from None
    return min(slacks)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def figures(route_log, slow_report, fast_report, drc_report=None):
    drc_text = None
    if drc_report and os.path.isfile(drc_report):
        with open(drc_report, errors="replace") as handle:
            drc_text = handle.read()
    items = [("route_violations", route_violations(read_text(route_log, "route log"), drc_text))]
    for corner, paths in (("slow", slow_report), ("fast", fast_report)):
        paths = [paths] if isinstance(paths, str) else list(paths)
        if not paths:
            raise FlowFigureError(f"no {corner} timing report")
        texts = [read_text(path, f"{corner} timing report") for path in paths]
        items.append((f"setup_slack_{corner}_ns", min(worst_slack(text, "max") for text in texts)))
        items.append((f"hold_slack_{corner}_ns", min(worst_slack(text, "min") for text in texts)))
    return items


def format_figures(items):
    lines = []
    for name, value in items:
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the timer's OpenROAD flow")
    parser.add_argument("--route-log", required=True, help="5_2_route.log of the flow")
    parser.add_argument("--drc-report", help="5_route_drc.rpt of the flow, if written")
    parser.add_argument("--slow", required=True, nargs="+", help="timing reports at the slow corners")
    parser.add_argument("--fast", required=True, nargs="+", help="timing reports at the fast corners")
    args = parser.parse_args(argv)
    try:
        items = figures(args.route_log, args.slow, args.fast, args.drc_report)
    except FlowFigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(format_figures(items))
    return 0


if __name__ == "__main__":
    sys.exit(main())
