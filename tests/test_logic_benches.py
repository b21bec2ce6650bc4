# ============================================================================
# test_logic_benches.py   logic bench and reset test on stand-in designs
# ============================================================================
import os
import pathlib
import subprocess
import sys

import pytest

from logic import icarus, reference

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "ctrl" / "ratiosteer_ctrl.v"


def run(module, tmp_path, *args, environment=None):
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path)} | (environment or {})
    return subprocess.run([sys.executable, "-m", f"logic.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return int(lines[0].split(" = ")[1])


def both(case):
    return ("--rtl", CASES / case, "--netlist", CASES / case)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def test_bench_passes_the_design(tmp_path):
    if not NETLIST.is_file():
        pytest.fail("build/ctrl/ratiosteer_ctrl.v missing: run make logic-netlist")
    assert figure(run("bench", tmp_path), "failures") == 0


def swapped_word_failures():
    """Cycles where the stand-in's pulse, from all clear to all set, differs."""
    held, count = 0, 0
    for rst_n, dly_on, word, _, dly_en in reference.expected(reference.stimulus()):
        wrong = int(bool(rst_n and dly_on) and held % 64 == 0 and word % 64 == 63)
        count += wrong != dly_en
        held = word if rst_n else 0
    return count


def test_bench_counts_swapped_words(tmp_path):
    assert swapped_word_failures() > 500
    result = run("bench", tmp_path, *both("logic_swapped_words.sv"))
    assert figure(result, "failures") == 2 * swapped_word_failures()


def test_bench_counts_a_synchronous_reset(tmp_path):
    assert figure(run("bench", tmp_path, *both("logic_sync_reset.sv")), "failures") > 0


def test_bench_fails_without_the_netlist(tmp_path):
    result = run("bench", tmp_path, "--netlist", tmp_path / "none.v")
    assert result.returncode == 1
    assert "failures" not in result.stdout
    assert "missing" in result.stderr


def test_bench_fails_without_the_kit(tmp_path):
    result = run("bench", tmp_path, environment={"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert "failures" not in result.stdout


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_test_passes_the_design(tmp_path):
    if not NETLIST.is_file():
        pytest.fail("build/ctrl/ratiosteer_ctrl.v missing: run make logic-netlist")
    assert figure(run("reset", tmp_path), "unknown_outputs") == 0


def test_reset_test_counts_a_missing_reset(tmp_path):
    # 11 bits unknown at the 8 checks before known data are clocked, twice
    assert figure(run("reset", tmp_path, *both("logic_no_reset.sv")), "unknown_outputs") == 176


def test_reset_test_fails_on_a_design_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module ratiosteer_ctrl (input logic clk);\n")
    result = run("reset", tmp_path, "--rtl", broken)
    assert result.returncode == 1
    assert "unknown_outputs" not in result.stdout
    assert "iverilog failed" in result.stderr


# ----------------------------------------------------------------------------
# Summary line
# ----------------------------------------------------------------------------

def test_summary_known_answer():
    text = "mismatch after the edge\nsummary cycles 8176 failures 3\n"
    assert icarus.summary(text, ("cycles", "failures")) == {"cycles": 8176, "failures": 3}


@pytest.mark.parametrize("text", [
    "",
    "summary cycles 10\n",
    "summary cycles 10 failures x\n",
    "summary cycles 10 failures 0\nsummary cycles 10 failures 0\n",
    "summary cycles 10 unknown 0\n",
    "summary cycles 10 failures -1\n",
])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(icarus.SimulationError):
        icarus.summary(text, ("cycles", "failures"))
