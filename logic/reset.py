# ============================================================================
# reset.py   reset test of the delay-control logic
# ============================================================================
"""Run the reset test on the RTL and on the gate netlist.

    python3 -m logic.reset [--rtl FILE] [--netlist FILE]

logic/reset_tb.sv starts with every input unknown and counts the output
bits that are X or Z at each check after rst_n falls, on the RTL in Icarus
and on the gate netlist with the kit's cell models. The figure
``unknown_outputs`` is the sum of both. The exit status is 1 when a run
fails or makes fewer checks than the bench holds.
"""
import sys

from logic import icarus

# the bench and the checks it makes
BENCH  = "logic/reset_tb.sv"
CHECKS = 19


def run(rtl, netlist):
    folder = icarus.work_folder("build/logic_reset")
    total  = 0
    for name, sources in icarus.designs(rtl, netlist).items():
        text = icarus.simulate(f"reset_{name}", [BENCH, *sources], folder)
        counts = icarus.summary(text, ("checks", "unknown"))
        if counts["checks"] != CHECKS:
            raise icarus.SimulationError(f"{name}: {counts['checks']} of {CHECKS} checks made")
        for line in icarus.reports(text, "unknown"):
            print(f"{name}: {line}")
        print(f"{name}: {counts['checks']} checks, {counts['unknown']} unknown output bits")
        total += counts["unknown"]
    return total


def main(argv=None):
    return icarus.command(__doc__, run, "reset test", "unknown_outputs", argv)


if __name__ == "__main__":
    sys.exit(main())
