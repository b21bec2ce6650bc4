# ============================================================================
# test_datasheet_run.py   readers of the run behind the datasheet
# ============================================================================
import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "doc")]

from datasheet_run import (Row, RunError, corner_of, figure, find_records,
                           folder_name, load_config, read_figures, read_report,
                           read_values, source_of, stale_inputs, worst)

CASE    = ROOT / "tests/cases/datasheet_run"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def row(**limits):
    return Row({"name": "probe", "figure": "glitch.glitch_pvs", "unit": "pV*s", **limits}, "case")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_config_holds_locked_own_and_shared_rows():
    rows, benches, corners = load_config("signoff/ratiosteer.toml", ROOT)
    origins = {r.name: r.origin for r in rows}
    assert origins["dnl"] == "signoff/ratiosteer.limits.toml"
    assert origins["glitch_mismatch"] == "signoff/ratiosteer.toml"
    assert origins["skew_bit6"] == "signoff/shared/ratiosteer_common.toml"
    assert [c["name"] for c in corners] == CORNERS
    assert {"glitch", "glitch_delay", "linearity", "range"} <= set(benches)


def test_limit_text():
    assert row(max=5.0).limit_text() == "at most 5 pV·s"
    assert row(max=25.0, unit="%").limit_text() == "at most 25%"
    assert row(min=52.0, unit="dB").limit_text() == "at least 52 dB"
    assert row(min=0.245, max=0.255, unit="ratio").limit_text() == "0.245 to 0.255"


def test_row_without_limit_fails():
    with pytest.raises(RunError, match="no limit"):
        row()


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limits, values, expected", [
    ({"max": 5.0},                  [0.2, 1.3],      1.3),
    ({"min": 52.0},                 [60.0, 52.5],    52.5),
    ({"min": -5.0, "max": 5.0},     [3.0, -4.0],     -4.0),
    ({"min": 0.245, "max": 0.255},  [0.2501, 0.254], 0.254),
    ({"max": 5.0},                  [6.0, 0.5],      6.0),
])
def test_worst_in_both_orders(limits, values, expected):
    entries = [(v, f"tt sample {k}", "schematic") for k, v in enumerate(values)]
    assert worst(row(**limits), entries)[0] == expected
    assert worst(row(**limits), entries[::-1])[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RunError, match="no value"):
        worst(row(max=5.0), [])


# ----------------------------------------------------------------------------
# Report and values
# ----------------------------------------------------------------------------

def test_values_known_answer():
    values = read_values(CASE / "spec/values.csv")
    assert values["glitch"] == [(0.003, "tt delay_on=1 range_hi=1", "schematic"),
                                (1.3, "ss_hot delay_on=1 range_hi=1", "schematic")]
    assert len(values["dnl"]) == 2


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n",                                   "header"),
    ("row,where,value,unit,netlist\ndnl,tt,0.2,LSB\n",      "4 fields"),
    ("row,where,value,unit,netlist\ndnl,tt,high,LSB,x\n",   "no number"),
    ("row,where,value,unit,netlist\ndnl,tt,nan,LSB,x\n",    "missing"),
    ("",                                                    "header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RunError, match="cannot read"):
        read_values(tmp_path / "values.csv")


def test_report_known_answer():
    report = read_report(CASE / "report.json")
    assert report["verdict"] == "OPEN"
    assert report["checks"]["spec"]["items"][0]["name"] == "dnl"


@pytest.mark.parametrize("change, message", [
    (lambda r: r.update(verdict="PARTIAL"),        "not whole"),
    (lambda r: r.update(not_run=["spec"]),         "not whole"),
    (lambda r: r["checks"].pop("spec"),            "no spec check"),
    (lambda r: r.pop("checks"),                    "no checks"),
])
def test_partial_or_broken_report_fails(tmp_path, change, message):
    report = json.loads((CASE / "report.json").read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(RunError, match=message):
        read_report(path)


def test_garbled_or_missing_report_fails(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(RunError, match="cannot read"):
        read_report(path)
    path.write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(RunError, match="cannot read"):
        read_report(path)


def test_stale_inputs(tmp_path):
    (tmp_path / "deck.sp").write_text("* deck\n")
    digest = "5d0a8e0e1e5e3b4b5bd1f2a1e0a0c1e4c2f1b0a9d8e7f6a5b4c3d2e1f0a9b8c7"
    report = {"inputs": {"deck.sp": digest, "gone.sp": digest}}
    assert stale_inputs(report, tmp_path) == ["deck.sp", "gone.sp"]
    import hashlib
    report["inputs"] = {"deck.sp": hashlib.sha256(b"* deck\n").hexdigest()}
    assert stale_inputs(report, tmp_path) == []


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    folder = CASE / "spec/glitch/ss_hot_delay_on_1_range_hi_1"
    assert figure(folder, "latency_ns") == 7.9
    assert figure(folder, "skew_bit0_ps") == -98.0
    assert figure(folder, "skew_bit6_ps") == -6.5
    assert "gate_bit0" not in read_figures(folder / "run.log")


def test_missing_figure_fails():
    with pytest.raises(RunError, match="no figure skew_bit9_ps"):
        figure(CASE / "spec/glitch/tt_delay_on_1_range_hi_1", "skew_bit9_ps")


@pytest.mark.parametrize("line", ["skew_bit0_ps = $&skew0", "skew_bit0_ps = nan"])
def test_garbled_figure_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(line + "\n")
    with pytest.raises(RunError, match="no number|not finite"):
        figure(tmp_path, "skew_bit0_ps")


def test_source_of_each_kind():
    glitch    = Row({"name": "glitch", "figure": "glitch.glitch_pvs", "max": 5}, "case")
    linearity = Row({"name": "dnl", "figure": "linearity.dnl_max_lsb", "max": 1}, "case")
    model     = Row({"name": "sfdr_hi", "figure": "model.sfdr_hi_db", "min": 52}, "case")
    assert source_of(glitch, CASE, "tt_delay_on_1_range_hi_1") == "extracted slice"
    assert source_of(linearity, CASE, "tt_range_hi_1_sample_2") == "schematic"
    assert source_of(model, CASE, "anything") == "model"


def test_missing_run_folder_fails():
    glitch = Row({"name": "glitch", "figure": "glitch.glitch_pvs", "max": 5}, "case")
    with pytest.raises(RunError, match="no such run folder"):
        source_of(glitch, CASE, "ff_cold_delay_on_1_range_hi_1")


def test_places_and_records():
    assert folder_name("tt range_hi=1 sample 3") == "tt_range_hi_1_sample_3"
    assert corner_of("ss_hot delay_on=1 range_hi=1", CORNERS) == "ss_hot"
    with pytest.raises(RunError, match="names no corner"):
        corner_of("nokit range_hi=1", CORNERS)
    assert len(find_records(CASE, "glitch", "post.log")) == 4
    with pytest.raises(RunError, match="no record"):
        find_records(CASE, "glitch", "glitch_delay.txt")


def test_check_of_a_run(tmp_path):
    import datasheet
    shutil.copytree(CASE, tmp_path / "run")
    assert datasheet.main(["check", str(tmp_path / "run")]) == 0
    report = json.loads((CASE / "report.json").read_text())
    report["inputs"] = {"benches/glitch.sp": "0" * 64}
    (tmp_path / "run/report.json").write_text(json.dumps(report))
    assert datasheet.main(["check", str(tmp_path / "run")]) == 1
    (tmp_path / "run/report.json").unlink()
    assert datasheet.main(["check", str(tmp_path / "run")]) == 1
