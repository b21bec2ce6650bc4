# ============================================================================
# test_design_run.py   progress lines and failures of design runs
# ============================================================================
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def design_run(tmp_path, *args):
    """benches/design_run.sh on a configuration that signoff cannot read."""
    environment = dict(os.environ, DESIGN_CONFIG=str(tmp_path / "none.toml"),
                       DESIGN_RESULTS=str(tmp_path / "results"))
    return subprocess.run(["bash", "benches/design_run.sh", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("args, name", [
    (("glitch", "typical", "", "hi", "on", "0"), "glitch.typical_hi_on"),
    (("linearity", "typical", "", "lo", "", "16"), "linearity.lo_16"),
])
def test_failed_run_leaves_no_figure_file(tmp_path, args, name):
    results = tmp_path / "results"
    results.mkdir()
    (results / f"{name}.txt").write_text("figure of an earlier run\n")
    result = design_run(tmp_path, *args)
    assert result.returncode != 0
    assert not (results / f"{name}.txt").exists()
    assert (results / "failed" / f"{name}.txt").exists()
    assert f"start {name.replace('.', ' ')}: signoff sim" in result.stdout
    assert f"end   {name.replace('.', ' ')} after" in result.stderr
    assert "failed, see" in result.stderr


def test_failed_typical_run_prints_every_run_and_leaves_no_figure_file(tmp_path):
    result = design_run(tmp_path, "typical", "typical", "", "", "", "0")
    assert result.returncode != 0
    assert result.stdout.count(" start ") == 18
    assert result.stderr.count(" end   ") == 18
    figures = [p.name for p in (tmp_path / "results").iterdir() if p.is_file()]
    assert figures == []
    assert len(list((tmp_path / "results" / "failed").iterdir())) == 18


def test_glitch_run_asks_for_no_mismatch_samples(tmp_path):
    result = design_run(tmp_path, "glitch", "slow", "105", "hi", "off", "0")
    assert result.returncode != 0
    start = [line for line in result.stdout.splitlines() if " start glitch " in line]
    assert len(start) == 1
    assert "--corner ss_hot --samples 0 --at temp=105 --at range_hi=1 --at delay_on=0" in start[0]



# ----------------------------------------------------------------------------
# End line of a run
# ----------------------------------------------------------------------------
STAND_IN = """#!/bin/bash
# stand-in for signoff sim: prints $STAND_IN_TEXT and leaves $STAND_IN_LOG as a run log
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
if [ -n "${STAND_IN_LOG:-}" ]; then
  mkdir -p "$out/spec/glitch/tt"
  printf '%s\\n' "$STAND_IN_LOG" > "$out/spec/glitch/tt/run.log"
fi
printf '%s\\n' "$STAND_IN_TEXT"
"""


def stand_in_run(tmp_path, text, log=""):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(STAND_IN)
    (bin_folder / "signoff").chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}",
                       DESIGN_RESULTS=str(tmp_path / "results"), DESIGN_RUNS=str(tmp_path / "runs"),
                       STAND_IN_TEXT=text, STAND_IN_LOG=log)
    return subprocess.run(["bash", "benches/design_run.sh", "glitch", "slow", "105", "hi", "off", "0"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_end_line_gives_the_row_that_signoff_judged(tmp_path):
    text = ("glitch ss_hot: vbp_start=1.76, gate_bit0=8.4e-08 and 40 more\n"
            "row glitch, met on the schematic: 2.048705 pV*s (at most 5) at ss_hot\n"
            "row glitch_stretch, missed on the schematic: 2.048705 pV*s (at most 2) at ss_hot")
    result = stand_in_run(tmp_path, text)
    assert result.returncode == 0
    end = [line for line in result.stdout.splitlines() if " end   glitch " in line]
    assert len(end) == 1 and end[0].endswith("glitch, met on the schematic: 2.048705 pV*s (at most 5) at ss_hot")


def test_end_line_takes_the_figure_from_the_log_when_no_row_is_printed(tmp_path):
    result = stand_in_run(tmp_path, "glitch ss_hot: vbp_start=1.76 and 40 more", "glitch_pvs = 2.0487\nother = 1")
    assert result.returncode == 0
    assert "s: glitch_pvs = 2.0487" in result.stdout


def test_run_with_no_figure_fails(tmp_path):
    result = stand_in_run(tmp_path, "glitch ss_hot: vbp_start=1.76 and 40 more")
    assert result.returncode != 0
    assert "failed, see" in result.stderr
    assert not (tmp_path / "results" / "glitch.slow_105_hi_off.txt").exists()
