# ============================================================================
# test_progress.py   start and end lines of benches/progress.py
# ============================================================================
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]

import progress

BENCHES = {"glitch": (True, ["glitch_pvs", "skew_bit6_ps"]), "power": (False, ["power_mw"])}


def start(out, bench, name):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    return folder


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def test_config_gives_posts_and_row_figures():
    benches = progress.benches_of("signoff/ratiosteer.toml", ROOT)
    assert benches["glitch"][0] is True
    assert benches["power"] == (False, ["power_mw"])
    assert benches["glitch"][1][:2] == ["glitch_pvs", "skew_bit6_ps"]


def test_post_bench_ends_with_its_post_figures(tmp_path):
    watch = progress.Watch(BENCHES, tmp_path)
    folder = start(tmp_path, "glitch", "tt_delay_on_1_range_hi_1")
    assert watch.scan() == ["start glitch tt_delay_on_1_range_hi_1"]
    (folder / "run.log").write_text("Note: transient\nskew_bit6_ps = 0.6\n")
    assert watch.scan() == []
    (folder / "post.log.cmd").write_text("python3 -m measure.glitch\n")
    (folder / "post.log").write_text("latency_ns = 6.5\nglitch_pvs = 0.003\n")
    assert watch.scan() == ["end   glitch tt_delay_on_1_range_hi_1: glitch_pvs = 0.003, skew_bit6_ps = 0.6"]
    assert watch.scan() == []


def test_plain_bench_ends_with_its_deck_figures(tmp_path):
    watch = progress.Watch(BENCHES, tmp_path)
    folder = start(tmp_path, "power", "tt_range_hi_1")
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert watch.scan() == ["start power tt_range_hi_1"]
    (folder / "run.log").write_text("output_swing_mv = 410\npower_mw = 16.8\n")
    assert watch.scan() == ["end   power tt_range_hi_1: power_mw = 16.8"]


def test_run_that_never_ends_has_no_figure(tmp_path):
    watch = progress.Watch(BENCHES, tmp_path)
    folder = start(tmp_path, "glitch", "ss_hot_delay_on_1_range_hi_1")
    (folder / "run.log").write_text("Error: no convergence in DC operating point\n")
    assert watch.scan(last=True) == ["start glitch ss_hot_delay_on_1_range_hi_1",
                                     "end   glitch ss_hot_delay_on_1_range_hi_1: no figure"]


def test_folder_of_an_earlier_run_is_left_out(tmp_path):
    folder = start(tmp_path, "power", "tt_range_hi_1")
    os.utime(folder / "run.log.cmd", (1e9, 1e9))
    assert progress.Watch(BENCHES, tmp_path, since=2e9).scan(last=True) == []


def test_command_stops_when_its_process_has_gone(tmp_path):
    folder = start(tmp_path, "glitch", "tt_delay_on_1_range_hi_1")
    done = subprocess.Popen(["true"])
    done.wait()
    result = subprocess.run([sys.executable, "benches/progress.py", "signoff/ratiosteer.toml",
                             str(tmp_path), "--while", str(done.pid), "--every", "0.1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].endswith("end   glitch tt_delay_on_1_range_hi_1: no figure")


def test_missing_config_fails(tmp_path):
    result = subprocess.run([sys.executable, "benches/progress.py", str(tmp_path / "none.toml"),
                             str(tmp_path), "--while", "1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
