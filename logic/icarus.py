# ============================================================================
# icarus.py   Icarus Verilog runs of the logic benches
# ============================================================================
"""Compile and run a bench in Icarus Verilog, and read its summary line.

A bench ends by printing one line ``summary NAME N NAME N``. A run whose
compiler or simulator fails, or whose summary is missing, repeated or
unreadable, raises SimulationError.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_MODELS  = ("sg13g2_stdcell.v", "sg13g2_udp.v")
RTL         = pathlib.Path("rtl/ratiosteer_ctrl.sv")
NETLIST     = pathlib.Path("build/ctrl/ratiosteer_ctrl.v")
# The kit's models draw this note on every conditional path of their
# timing blocks, which Icarus leaves out without a delay.
KIT_NOTE    = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")
SUMMARY     = re.compile(r"^summary((?:\s+[a-z_]+\s+\d+)+)\s*$")


class SimulationError(Exception):
    """A bench that did not run to its summary."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    paths = [pathlib.Path(root) / KIT_VERILOG / name for name in KIT_MODELS]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"kit model missing: {path}")
    return paths


def designs(rtl, netlist):
    """The RTL alone and the gate netlist with the kit's cell models."""
    for path, hint in ((rtl, ""), (netlist, " (run make logic-netlist)")):
        if not pathlib.Path(path).is_file():
            raise SimulationError(f"missing {path}{hint}")
    return {"rtl": [rtl], "gates": [netlist, *kit_models()]}


def work_folder(default):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tool(name):
    if shutil.which(name) is None:
        raise SimulationError(f"{name} is not on PATH")
    return name


def simulate(name, sources, folder, plusargs=()):
    """Output of the bench built from sources, or SimulationError."""
    image = pathlib.Path(folder) / f"{name}.vvp"
    image.unlink(missing_ok=True)
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    notes = [line for line in built.stderr.splitlines() if line and not KIT_NOTE.search(line)]
    if built.returncode != 0 or not image.is_file():
        raise SimulationError(f"{name}: iverilog failed:\n  " + "\n  ".join(notes[-15:]))
    done = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                          capture_output=True, text=True)
    (pathlib.Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).splitlines()[-10:]
        raise SimulationError(f"{name}: vvp failed with status {done.returncode}:\n  "
                              + "\n  ".join(tail))
    return done.stdout


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(text, names):
    """Counts of the one summary line, which must give exactly these names."""
    lines = [line for line in text.splitlines() if line.startswith("summary")]
    if len(lines) != 1:
        raise SimulationError(f"expected one summary line, found {len(lines)}")
    match = SUMMARY.match(lines[0])
    if not match:
        raise SimulationError(f"summary unreadable: {lines[0][:80]!r}")
    words = match[1].split()
    counts = dict(zip(words[0::2], map(int, words[1::2])))
    if len(counts) != len(words) // 2 or sorted(counts) != sorted(names):
        raise SimulationError(f"summary gives {' '.join(words[0::2])}, "
                              f"expected {' '.join(names)}")
    return counts


def reports(text, word, limit=10):
    """The bench's first lines that start with word."""
    return [line for line in text.splitlines() if line.startswith(word)][:limit]


def command(description, run, program, figure, argv=None):
    """Run one Icarus check on the RTL and the gate netlist and print its figure."""
    parser = argparse.ArgumentParser(description=description.splitlines()[0])
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--netlist", default=str(NETLIST))
    options = parser.parse_args(argv)
    start = time.monotonic()
    try:
        count = run(options.rtl, options.netlist)
    except SimulationError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(f"{program} took {time.monotonic() - start:.1f} s")
    print(f"{figure} = {count}")
    return 0
