# ============================================================================
# flow_report.py   routing violations and worst slack of the logic flow
# ============================================================================
"""Figures of the stock OpenROAD flow of the delay-control logic.

    python3 -m logic.flow_report SLACK ROUTE_METRICS ROUTE_DRC

SLACK is what logic/flow/slack.tcl prints, one line per corner::

    corner slow setup_slack_ns 3.1214 hold_slack_ns 0.9065

with a line ``cells N``. ROUTE_METRICS is the flow's 5_2_route.json and
ROUTE_DRC its 5_route_drc.rpt. The figures are route_violations, the
detailed router's DRC errors plus the nets that break the antenna rule,
and setup_slack_ns and hold_slack_ns, each the worst over the corners.
"""
import json
import math
import re
import sys

CORNERS       = ("slow", "fast")
SLACK_LIMIT   = 1000.0
CORNER_LINE   = re.compile(r"^corner\s+(\S+)\s+setup_slack_ns\s+(\S+)\s+hold_slack_ns\s+(\S+)\s*$")
CELLS_LINE    = re.compile(r"^cells\s+(\d+)\s*$")
DRC_ENTRY     = re.compile(r"^violation type:")
DRC_ERRORS    = "detailedroute__route__drc_errors"
ANTENNA_NETS  = "detailedroute__antenna__violating__nets"


class ReportError(Exception):
    """A report that cannot give a figure."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read the {what} {path} ({error})") from None


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def slack_number(text, corner, kind):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"corner {corner}: {kind} slack {text!r} is not a number") from None
    # OpenSTA gives about 1e30 where no path is constrained.
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT:
        raise ReportError(f"corner {corner}: {kind} slack {text} ns means no constrained path")
    return value


def read_slack(text):
    """Setup and hold slack of each corner, and the cell count."""
    slack, cells = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("corner"):
            match = CORNER_LINE.match(line)
            if not match:
                raise ReportError(f"slack line {number} unreadable: {line[:80]!r}")
            corner = match[1]
            if corner not in CORNERS:
                raise ReportError(f"slack line {number}: unknown corner {corner}")
            if corner in slack:
                raise ReportError(f"slack line {number}: corner {corner} given twice")
            slack[corner] = (slack_number(match[2], corner, "setup"),
                             slack_number(match[3], corner, "hold"))
        elif line.startswith("cells"):
            match = CELLS_LINE.match(line)
            if not match or cells is not None:
                raise ReportError(f"slack line {number}: unreadable or repeated cell count")
            cells = int(match[1])
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ReportError(f"no slack of corner {', '.join(missing)}")
    if cells is None:
        raise ReportError("no cell count")
    return slack, cells


def worst(slack, kind):
    """Smallest slack over the corners, kind 0 for setup and 1 for hold."""
    return min(values[kind] for values in slack.values())


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def every_value(pairs):
    """Keep every value of a repeated key, since the flow writes some twice."""
    found = {}
    for key, value in pairs:
        found.setdefault(key, []).append(value)
    return found


def count(metrics, key):
    if key not in metrics:
        raise ReportError(f"route metrics: no {key}")
    # The last value is the one after antenna repair.
    value = metrics[key][-1]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics: {key} is {value!r}, not a count")
    return value


def read_route(metrics_text, drc_text):
    """DRC errors and antenna nets after detailed routing."""
    try:
        metrics = json.loads(metrics_text, object_pairs_hook=every_value)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics: not a JSON object")
    errors  = count(metrics, DRC_ERRORS)
    antenna = count(metrics, ANTENNA_NETS)
    listed  = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if listed != errors:
        raise ReportError(f"the DRC report lists {listed} violations but the route "
                          f"metrics give {errors}")
    return errors + antenna


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(slack_text, metrics_text, drc_text):
    slack, cells = read_slack(slack_text)
    return {"route_violations": read_route(metrics_text, drc_text),
            "setup_slack_ns":   worst(slack, 0),
            "hold_slack_ns":    worst(slack, 1)}, slack, cells


def print_figures(values, slack, cells):
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"routed logic: {cells} cells without fillers")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m logic.flow_report SLACK ROUTE_METRICS ROUTE_DRC", file=sys.stderr)
        return 2
    try:
        result = figures(read_text(argv[1], "slack report"),
                         read_text(argv[2], "route metrics"),
                         read_text(argv[3], "route DRC report"))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print_figures(*result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
