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

