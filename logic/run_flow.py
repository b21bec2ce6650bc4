# ============================================================================
# run_flow.py   stock OpenROAD flow of the delay-control logic
# ============================================================================
"""Place and route the delay-control logic in the stock OpenROAD flow.

    python3 -m logic.run_flow

Run from the project's root after make logic-netlist. The flow runs on its
ihp-sg13g2 platform in build/ctrl_flow, which is emptied first, with
logic/flow/config.mk on two cores. OpenSTA then loads the routed design
with its parasitics at the slow and fast corners, and logic.flow_report
prints route_violations, setup_slack_ns and hold_slack_ns. The exit status
is 1 when the flow, the timing run or a report fails.
"""
import os
import pathlib
import shutil
import subprocess
import sys
import time

from logic import flow_report

ROOT     = pathlib.Path.cwd()
WORK     = ROOT / "build" / "ctrl_flow"
CONFIG   = ROOT / "logic" / "flow" / "config.mk"
SLACK    = ROOT / "logic" / "flow" / "slack.tcl"
NETLIST  = ROOT / "build" / "ctrl" / "ratiosteer_ctrl.v"
DESIGN   = "ihp-sg13g2/ratiosteer_ctrl/base"
CORES    = 2


class FlowError(Exception):
    """A flow that did not run to the end."""


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set")
    return pathlib.Path(value)


def check_inputs():
    flow = setting("FLOW_HOME")
    kit  = setting("PDK_ROOT")
    if not (flow / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow} holds no flow Makefile")
    if not (kit / "ihp-sg13g2").is_dir():
        raise FlowError(f"PDK_ROOT={kit} holds no ihp-sg13g2 kit")
    for path in (CONFIG, SLACK, NETLIST):
        if not path.is_file():
            raise FlowError(f"missing {path.relative_to(ROOT)}"
                            + (" (run make logic-netlist)" if path == NETLIST else ""))
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return flow


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, log, environment, what):
    with open(log, "w", encoding="utf-8") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment, cwd=WORK)
    if done.returncode != 0:
        tail = log.read_text(encoding="utf-8", errors="replace").splitlines()[-15:]
        raise FlowError(f"{what} failed with status {done.returncode}, see "
                        f"{log.relative_to(ROOT)}:\n  " + "\n  ".join(tail))


def flow(flow_home):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    # Yosys's abc needs TMPDIR.
    environment = os.environ | {"TMPDIR": "/tmp"}
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"RATIOSTEER_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"],
        WORK / "flow.log", environment, "the OpenROAD flow")
    results = WORK / "results" / DESIGN
    run(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK)],
        WORK / "slack.log", environment | {"RESULTS": str(results)}, "the timing run")


def reports():
    reports_folder = WORK / "reports" / DESIGN
    metrics_folder = WORK / "logs" / DESIGN
    return (flow_report.read_text(WORK / "slack.log", "slack report"),
            flow_report.read_text(metrics_folder / "5_2_route.json", "route metrics"),
            flow_report.read_text(reports_folder / "5_route_drc.rpt", "route DRC report"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    start = time.monotonic()
    try:
        flow(check_inputs())
        result = flow_report.figures(*reports())
    except (FlowError, flow_report.ReportError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    print(f"flow and timing took {time.monotonic() - start:.0f} s")
    flow_report.print_figures(*result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
