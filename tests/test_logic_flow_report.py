# ============================================================================
# test_logic_flow_report.py   known answers of logic.flow_report
# ============================================================================
import json
import pathlib
import subprocess
import sys

import pytest

from logic import flow_report

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLACK = (CASES / "flow_slack.txt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
DRC   = (CASES / "flow_route_drc.rpt").read_text()


def slack_text(slow, fast, cells=48):
    return (f"corner slow setup_slack_ns {slow[0]} hold_slack_ns {slow[1]}\n"
            f"corner fast setup_slack_ns {fast[0]} hold_slack_ns {fast[1]}\n"
            f"cells {cells}\n")


def route_text(errors, antenna):
    return json.dumps({flow_report.DRC_ERRORS: errors, flow_report.ANTENNA_NETS: antenna})


def drc_text(entries):
    return "".join(f"violation type: Short\n\tsrcs: net:a net:b\n" for _ in range(entries))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_case_files_known_answer():
    values, slack, cells = flow_report.figures(SLACK, ROUTE, DRC)
    # 3 DRC errors and the last antenna count, 1
    assert values == {"route_violations": 4, "setup_slack_ns": 3.1214, "hold_slack_ns": 0.3170}
    assert slack == {"slow": (3.1214, 0.9065), "fast": (3.5812, 0.3170)}
    assert cells == 48


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((1.5, 0.2), (2.5, 0.4), 1.5, 0.2),
    ((2.5, 0.4), (1.5, 0.2), 1.5, 0.2),
    ((1.5, 0.4), (2.5, 0.2), 1.5, 0.2),
    ((2.5, 0.2), (1.5, 0.4), 1.5, 0.2),
])
def test_worst_corner_in_both_orders(slow, fast, setup, hold):
    values, _, _ = flow_report.figures(slack_text(slow, fast), route_text(0, 0), "")
    assert values["setup_slack_ns"] == setup
    assert values["hold_slack_ns"] == hold


def test_negative_slack_keeps_its_sign():
    values, _, _ = flow_report.figures(slack_text((-0.25, 0.1), (1.0, -0.05)), route_text(0, 0), "")
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == -0.05


def test_clean_route_gives_zero():
    assert flow_report.read_route(route_text(0, 0), "") == 0


# ----------------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "corner slow setup_slack_ns 1.0 hold_slack_ns 0.1\ncells 4\n",
    slack_text((1.0, 0.1), (1.0, 0.1)).replace("hold_slack_ns 0.1\ncorner fast", "hold_slack_ns\ncorner fast"),
    slack_text((1.0, 0.1), ("x", 0.1)),
    slack_text((1.0, 0.1), (1e30, 0.1)),
    slack_text((1.0, 0.1), (1.0, 0.1)) + "corner slow setup_slack_ns 1.0 hold_slack_ns 0.1\n",
    slack_text((1.0, 0.1), (1.0, 0.1)).replace("fast", "typical"),
    slack_text((1.0, 0.1), (1.0, 0.1)).replace("cells 48\n", ""),
])
def test_bad_slack_report_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_slack(text)


@pytest.mark.parametrize("metrics, drc", [
    ("", ""),
    ("{\"detailedroute__route__drc_errors\": 0", ""),
    (json.dumps({flow_report.ANTENNA_NETS: 0}), ""),
    (json.dumps({flow_report.DRC_ERRORS: 0}), ""),
    (route_text("0", 0), ""),
    (route_text(0, -1), ""),
    (route_text(2, 0), drc_text(1)),
    (route_text(0, 0), drc_text(2)),
    ("[1, 2]", ""),
])
def test_bad_route_report_fails(metrics, drc):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_route(metrics, drc)


def test_command_line_prints_figures():
    result = subprocess.run([sys.executable, "-m", "logic.flow_report", CASES / "flow_slack.txt",
                             CASES / "flow_route.json", CASES / "flow_route_drc.rpt"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "route_violations = 4\n" in result.stdout
    assert "setup_slack_ns = 3.1214\n" in result.stdout
    assert "hold_slack_ns = 0.3170\n" in result.stdout


def test_command_line_fails_on_a_missing_report(tmp_path):
    result = subprocess.run([sys.executable, "-m", "logic.flow_report", CASES / "flow_slack.txt",
                             tmp_path / "5_2_route.json", CASES / "flow_route_drc.rpt"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read the route metrics" in result.stderr
