# ============================================================================
# bench.py   self-checking bench of the delay-control logic
# ============================================================================
"""Run the self-checking bench on the RTL and on the gate netlist.

    python3 -m logic.bench [--rtl FILE] [--netlist FILE]

The vectors of logic/reference.py are written to the run folder
($SIGNOFF_DIR, or build/logic_bench), and logic/ratiosteer_ctrl_tb.sv
checks every cycle against them, on the RTL in Icarus and on the gate
netlist with the kit's cell models. The figure ``failures`` counts the
failed checks of both. The exit status is 1 when a run fails or does not
check every vector.
"""
import sys

from logic import icarus, reference

BENCH = "logic/ratiosteer_ctrl_tb.sv"


def run(rtl, netlist):
    folder  = icarus.work_folder("build/logic_bench")
    vectors = folder / "vectors.txt"
    count   = reference.write_vectors(vectors, reference.expected(reference.stimulus()))
    total   = 0
    for name, sources in icarus.designs(rtl, netlist).items():
        text = icarus.simulate(f"bench_{name}", [BENCH, *sources], folder, [f"+vectors={vectors}"])
        counts = icarus.summary(text, ("cycles", "failures"))
        if counts["cycles"] != count:
            raise icarus.SimulationError(f"{name}: {counts['cycles']} of {count} vectors checked")
        for line in icarus.reports(text, "mismatch"):
            print(f"{name}: {line}")
        print(f"{name}: {counts['cycles']} cycles, {counts['failures']} failed checks")
        total += counts["failures"]
    return total


def main(argv=None):
    return icarus.command(__doc__, run, "logic bench", "failures", argv)


if __name__ == "__main__":
    sys.exit(main())
