# ============================================================================
# measure_helpers.py   inputs, runs and results for the measure tests
# ============================================================================
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def write_record(path, t, columns, digits=8):
    """Time and the named columns under a header line."""
    names = " ".join(["time", *columns])
    rows = np.column_stack([t, *columns.values()])
    path.write_text(names + "\n" + "\n".join(" ".join(f"{x: .{digits}e}" for x in row) for row in rows) + "\n")


def write_events(path, events):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in events.items()))


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

def run_measure(module, *args):
    """Run measure.module from the project root."""
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def fails(result, text):
    assert result.returncode != 0
    assert result.stdout == ""
    assert text in result.stderr
