# ============================================================================
# test_check_ports.py   port checker and converter on small cases
# ============================================================================
import os
import pathlib
import subprocess
import sys

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
CHECK   = ROOT / "rtl" / "check_ports.py"
CONVERT = ROOT / "rtl" / "v2spice.py"
KIT     = CASES / "ports_kit.spice"


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True)


def check(netlist, verilog=CASES / "ports_good.v", kit=KIT):
    return run(CHECK, "--kit", kit, "--verilog", verilog, netlist)


# ----------------------------------------------------------------------------
# Checker
# ----------------------------------------------------------------------------

def test_known_good_passes():
    r = check(CASES / "ports_good.spice")
    assert r.returncode == 0, r.stderr
    assert "OK" in r.stdout and "4 instances" in r.stdout


def test_swapped_pins_fail():
    r = check(CASES / "ports_swapped.spice")
    assert r.returncode == 1
    assert "X_2_" in r.stderr and "pin 2 (A_N) is on a1" in r.stderr


def test_unknown_cell_fails():
    r = check(CASES / "ports_unknown.spice", verilog=CASES / "ports_unknown.v")
    assert r.returncode == 1
    assert "unknown cell sg13g2_nor2_7" in r.stderr


def test_missing_file_fails(tmp_path):
    r = check(CASES / "ports_good.spice", kit=tmp_path / "nokit.spice")
    assert r.returncode == 1
    assert "missing file" in r.stderr


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------

def test_converter_output_passes(tmp_path):
    out = tmp_path / "ports_small.spice"
    r = run(CONVERT, CASES / "ports_good.v", KIT, out)
    assert r.returncode == 0, r.stderr
    assert check(out).returncode == 0
    assert "ports_kit" not in out.read_text()  # kit not included


def test_converter_rejects_unknown_cell(tmp_path):
    r = run(CONVERT, CASES / "ports_unknown.v", KIT, tmp_path / "x.spice")
    assert r.returncode == 1 and "sg13g2_nor2_7" in r.stderr


# ----------------------------------------------------------------------------
# Case kit
# ----------------------------------------------------------------------------

def test_case_kit_matches_real_kit():
    root = os.environ.get("PDK_ROOT")
    real = pathlib.Path(root or "/nonexistent") / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not real.is_file():
        pytest.skip("kit not installed (PDK_ROOT)")
    real_lines = {l.split()[1]: l.split() for l in real.read_text().splitlines() if l.lower().startswith(".subckt")}
    for l in KIT.read_text().splitlines():
        if l.startswith(".subckt"):
            assert l.split() == real_lines[l.split()[1]]
