# ============================================================================
# test_datasheet.py   tables and plots of the datasheet generator
# ============================================================================
import json
import pathlib
import shutil
import sys

import numpy as np
import pytest

from measure_helpers import write_record

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "doc")]

import datasheet
from datasheet_run import Row, RunError, read_report, read_values

CASE    = ROOT / "tests/cases/datasheet_run"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BENCHES = ["glitch", "linearity"]


def entry(name, figure, report=None, **limits):
    report = report or read_report(CASE / "report.json")
    items = {i["name"]: (i["status"], i["text"]) for i in report["checks"]["spec"]["items"]}
    pending = datasheet.open_items(report)
    row = Row({"name": name, "figure": figure, "unit": "pV*s", **limits}, "case")
    return datasheet.row_entry(row, CASE, read_values(CASE / "spec/values.csv"),
                               items, pending, BENCHES, CORNERS)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def test_row_known_answer():
    assert entry("glitch", "glitch.glitch_pvs", max=5.0) == [
        "at most 5 pV·s", "1.3 pV·s", "ss_hot delay_on=1 range_hi=1", "extracted slice", "met"]


def test_two_sided_row_takes_the_negative_worst():
    found = entry("skew_bit6", "glitch.skew_bit6_ps", min=-5.0, max=5.0)
    assert found[1] == "-6.5 pV·s"
    assert found[4] == "missed, open in the pending list"


def test_row_whose_bench_is_not_built():
    found = entry("sfdr_hi", "model.sfdr_hi_db", min=52.0)
    assert found[1] == "not built yet"


def test_row_without_value_gives_the_reason():
    found = entry("glitch_mismatch", "glitch.glitch_pvs", max=5.0)
    assert found[1] == "no value"
    found = entry("glitch_mismatch", "glitch.glitch_pvs", max=5.0, samples=4)
    assert found[1] == "no value, samples 0.61, none, 0.19 pV·s"
    assert found[4] == "1 of 4 runs gave no value: at tt sample 2, no operating point"


def test_report_and_values_that_disagree_fail():
    report = read_report(CASE / "report.json")
    for item in report["checks"]["spec"]["items"]:
        item["status"] = "fail" if item["name"] == "glitch" else "pass"
    with pytest.raises(RunError, match="the report says fail"):
        entry("glitch", "glitch.glitch_pvs", report, max=5.0)
    with pytest.raises(RunError, match="passed in the report but has no value"):
        entry("glitch_mismatch", "glitch.glitch_pvs", report, max=5.0)


# ----------------------------------------------------------------------------
# Corners and timing
# ----------------------------------------------------------------------------

def test_glitch_at_each_corner():
    text = datasheet.glitch_corners(CASE, read_values(CASE / "spec/values.csv"), CORNERS)
    lines = text.splitlines()
    tt = lines.index("   * - tt")
    assert lines[tt + 1:tt + 6] == ["     - 0.003", "     - 0.98", "     - 0.97", "     - 17.5", "     - not run"]
    hot = lines.index("   * - ss_hot")
    assert lines[hot + 4] == "     - 18.4"


def test_timing_at_each_corner():
    lines = datasheet.timing(CASE, read_values(CASE / "spec/values.csv"), CORNERS).splitlines()
    latency = lines.index("   * - Latency (ns)")
    assert lines[latency + 1:latency + 3] == ["     - 6.52", "     - 7.9"]
    bit0 = lines.index("   * - Bit 0 (ps)")
    assert lines[bit0 + 1:bit0 + 3] == ["     - 12.5", "     - -98.0"]


def test_timing_with_a_missing_skew_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    log = run / "spec/glitch/ss_hot_delay_on_1_range_hi_1/run.log"
    log.write_text(log.read_text().replace("skew_bit8_ps", "skew_bit_ps"))
    with pytest.raises(RunError, match="no figure skew_bit8_ps"):
        datasheet.timing(run, read_values(run / "spec/values.csv"), CORNERS)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def write_currents(folder, scale):
    folder.mkdir(parents=True)
    lines = ["i_off = 5e-08"] + [f"i_bit{k} = {5e-8 + scale * 2e-6 * 2 ** k:.9g}" for k in range(10)]
    (folder / "currents.txt").write_text("\n".join(lines) + "\n")


def test_linearity_plot_needs_sixteen_seeds(tmp_path):
    for sample in range(1, 17):
        write_currents(tmp_path / f"spec/linearity/tt_range_hi_1_sample_{sample}", 1 + sample * 1e-3)
    datasheet.plot_linearity(tmp_path, tmp_path / "plot.png")
    assert (tmp_path / "plot.png").stat().st_size > 1000
    shutil.rmtree(tmp_path / "spec/linearity/tt_range_hi_1_sample_16")
    with pytest.raises(RunError, match="15 records currents.txt, expected 16"):
        datasheet.plot_linearity(tmp_path, tmp_path / "plot.png")


def test_carry_error_known_answer(tmp_path):
    """A 1 LSB carry step of 0.4 mV, 6.5 ns late, with a 1 mV by 1 ns lobe."""
    events = datasheet.read_events(ROOT / "benches/stimulus/glitch.events", ())
    lsb, late = 4e-4, 6.5e-9
    t = np.linspace(0, 130e-9, 130001)
    step = np.where(t > events["step_edge"] + late, 1023 * lsb, 0.0)
    back = np.where(t > events["step_end"] + late, -512 * lsb, 0.0)
    carry = np.where(t > events["carry_edge"] + late, lsb, 0.0)
    lobe = np.where((t > events["carry_edge"] + 5e-9) & (t < events["carry_edge"] + 6e-9), 1e-3, 0.0)
    write_record(tmp_path / "glitch_delay.txt", t, {"vd": step + back + carry + lobe})
    time, error = datasheet.carry_error(tmp_path / "glitch_delay.txt", events)
    area = np.sum(np.diff(time) * (error[1:] + error[:-1]) / 2)
    assert area == pytest.approx(1e-12, rel=0.02)
    assert time[0] == pytest.approx(0.0, abs=1e-15)


def test_carry_error_of_the_later_carry_in_both_orders(tmp_path):
    """Each window of the one record sees only its own lobe."""
    events = datasheet.read_events(ROOT / "benches/stimulus/glitch_delay.events", ())
    carry_record(tmp_path / "glitch_delay.txt", events, 1e-3, -2e-3)
    for edge, end, expected in (("carry_edge", "carry_end", 1e-12), ("off_edge", "off_end", -2e-12)):
        time, error = datasheet.carry_error(tmp_path / "glitch_delay.txt", events, edge, end)
        area = np.sum(np.diff(time) * (error[1:] + error[:-1]) / 2)
        assert area == pytest.approx(expected, rel=0.04)


def test_glitch_records_are_found_by_name_at_any_depth(tmp_path):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / f"spec/glitch_delay/{corner}_range_hi_1/decks/on"
        folder.mkdir(parents=True)
        (folder / "glitch_delay.txt").write_text("time vd\n")
    found = datasheet.tt_record(tmp_path, "glitch_delay", "glitch_delay.txt")
    assert found == tmp_path / "spec/glitch_delay/tt_range_hi_1/decks/on/glitch_delay.txt"
    (tmp_path / "spec/glitch_delay/tt_range_hi_1/glitch_delay.txt").write_text("time vd\n")
    with pytest.raises(RunError, match="2 records glitch_delay.txt at tt, expected one"):
        datasheet.tt_record(tmp_path, "glitch_delay", "glitch_delay.txt")


def test_missing_glitch_record_fails(tmp_path):
    (tmp_path / "spec/glitch_delay/tt_range_hi_1").mkdir(parents=True)
    with pytest.raises(RunError, match="no record glitch_delay.txt"):
        datasheet.plot_glitch(tmp_path, tmp_path / "plot.png")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(RunError, match="no spectrum of the model"):
        datasheet.copy_spectrum(tmp_path / "spectrum_hi_tt.png", tmp_path / "copy.png")


def test_write_leaves_nothing_when_a_record_is_missing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    with pytest.raises(RunError):
        datasheet.write(run, tmp_path / "hi.png", tmp_path / "lo.png", out=tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["run"]


# ----------------------------------------------------------------------------
# Whole datasheet
# ----------------------------------------------------------------------------

def settling_record(path, events):
    t = np.linspace(0, 100e-9, 20001)
    up, down = events["up_edge"] + 6.5e-9, events["down_end"]
    vd = -0.2 + 0.41 * np.where(t > up, 1 - np.exp(-(t - up) / 1e-9), 0.0)
    write_record(path, t, {"vd": np.where(t < down, vd, vd[0])})


def carry_record(path, events, on_volts, off_volts):
    """Both carries of the glitch-delay record, each with a 1 ns lobe."""
    lsb, late = 4e-4, 6.5e-9
    t = np.linspace(0, 160e-9, 160001)
    vd = (np.where(t > events["step_edge"] + late, 1023 * lsb, 0.0)
          + np.where(t > events["step_end"] + late, -512 * lsb, 0.0)
          + np.where(t > events["carry_edge"] + late, lsb, 0.0)
          + np.where(t > events["carry_end"] + late, -lsb, 0.0)
          + np.where(t > events["off_edge"] + late, lsb, 0.0))
    for edge, volts in (("carry_edge", on_volts), ("off_edge", off_volts)):
        vd += np.where((t > events[edge] + 5e-9) & (t < events[edge] + 6e-9), volts, 0.0)
    write_record(path, t, {"vd": vd})


@pytest.fixture
def whole_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIG", "tests/cases/datasheet_config.toml")
    monkeypatch.setattr(datasheet, "LIMITS", "tests/cases/datasheet_limits.toml")
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    glitch = datasheet.read_events(ROOT / "benches/stimulus/glitch_delay.events", ())
    settling = datasheet.read_events(ROOT / "benches/stimulus/settling.events", ())
    (run / "spec/glitch_delay/tt_range_hi_1").mkdir(parents=True)
    carry_record(run / "spec/glitch_delay/tt_range_hi_1/glitch_delay.txt", glitch, 1e-4, -2e-3)
    for range_hi in (0, 1):
        (run / f"spec/settling/tt_range_hi_{range_hi}").mkdir(parents=True)
        settling_record(run / f"spec/settling/tt_range_hi_{range_hi}/settling.txt", settling)
    for sample in range(1, 17):
        folder = run / f"spec/linearity/tt_range_hi_1_sample_{sample}"
        if not folder.exists():
            folder.mkdir(parents=True)
        lines = ["i_off = 5e-08"] + [f"i_bit{k} = {5e-8 + (1 + sample * 1e-3) * 2e-6 * 2 ** k:.9g}" for k in range(10)]
        (folder / "currents.txt").write_text("\n".join(lines) + "\n")
    for name in ("hi", "lo"):
        shutil.copyfile(ROOT / "doc/timing_slice_layout.png", tmp_path / f"spectrum_{name}.png")
    out = tmp_path / "doc"
    out.mkdir()
    return run, tmp_path, out


def test_whole_datasheet(whole_run):
    run, spectra, out = whole_run
    datasheet.write(run, spectra / "spectrum_hi.png", spectra / "spectrum_lo.png", out=out)
    text = (out / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by doc/datasheet.py")
    for title in ("1. Description", "2. Block diagram", "3. Pins", "4. Operating conditions",
                  "5. Electrical characteristics", "6. Start state and simulation", "7. Timing", "8. Layout", "9. Design review"):
        assert f"\n{title}\n" in text
    assert "@" not in text.replace("outp carries", "")
    assert "``signoff run tests/cases/datasheet_config.toml`` at commit " in text
    assert "- stretch, met" in text
    own = text.index("5.2 Own rows")
    assert text.index("Worst DNL, high range") < own < text.index("Switching of bit 6 against bit 9")
    assert sorted(p.name for p in out.iterdir()) == [
        "datasheet.rst", "datasheet_glitch.png", "datasheet_linearity.png", "datasheet_settling.png",
        "datasheet_spectrum_hi.png", "datasheet_spectrum_lo.png"]


def test_whole_datasheet_without_a_spectrum_leaves_nothing(whole_run):
    run, spectra, out = whole_run
    (spectra / "spectrum_lo.png").unlink()
    with pytest.raises(RunError, match="no spectrum of the model"):
        datasheet.write(run, spectra / "spectrum_hi.png", spectra / "spectrum_lo.png", out=out)
    assert list(out.iterdir()) == []
