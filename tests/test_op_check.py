# ============================================================================
# test_op_check.py   deck orders, includes and logs of benches/op_check.py
# ============================================================================
import itertools
import json
import os
import pathlib
import sys
import tomllib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "op_check"
sys.path[:0] = [str(ROOT / "benches")]

import op_check
from measure.record import MeasureError

PDK      = str(CASES / "kit")
NATURAL  = ["Vvss", "Vvdda", "Vvddd", "xdac", "Rloadp", "Rloadn", "Cloadp",
            "Vclk", "Rclk", "Vrst", "Vdly", "Rdly"]
EXPECTED = {
    "natural":       NATURAL,
    "reversed":      NATURAL[::-1],
    "stimulus_last": ["Vvss", "Vvdda", "Vvddd", "xdac", "Rloadp", "Rloadn", "Cloadp",
                      "Vdly", "Rdly", "Vclk", "Rclk", "Vrst"],
    "interleaved":   ["Vvss", "Rloadp", "Vvdda", "Rloadn", "Vvddd", "Cloadp", "Vdly", "Rdly",
                      "xdac", "Vclk", "Rclk", "Vrst"],
}
WHOLE_DAC = ["glitch", "glitch_delay", "settling", "power", "function", "ramp"]


def known_deck():
    return op_check.deck_lines(op_check.expand(CASES / "deck.sp", PDK))


def first_words(lines):
    return [line.text.split()[0] for line in lines if line.element]


def kit_present():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2").is_dir()


# ----------------------------------------------------------------------------
# Include expansion
# ----------------------------------------------------------------------------

def test_expansion_writes_project_includes_in_place():
    texts = [text for text, _ in op_check.expand(CASES / "deck.sp", PDK)]
    body = "\n".join(texts)
    assert ".include" not in body.replace(f".include {PDK}/ihp-sg13g2", "")
    assert texts.index("Vvss   vss   0   0") < texts.index("xdac outp outn") < texts.index("Vclk clk_source vss "
                                                                                         "pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)")
    assert "$ROOT" not in body and "$PDK_ROOT" not in body


def test_expansion_keeps_kit_includes_with_their_path(tmp_path):
    kit = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.spice").write_text("* cells\n")
    lines = op_check.deck_lines(op_check.expand(CASES / "deck.sp", str(tmp_path)))
    includes = [line.text for line in lines if line.text.startswith(".include")]
    assert includes == [f".include {kit}/sg13g2_stdcell.spice"]


def test_expansion_records_origins_and_groups():
    groups = {line.text.split()[0]: line.group for line in known_deck() if line.element}
    assert groups == {"Vvss": "sources", "Vvdda": "sources", "Vvddd": "sources", "Vdly": "sources",
                      "Rdly": "sources", "xdac": "dac", "Rloadp": "loads", "Rloadn": "loads",
                      "Cloadp": "loads", "Vclk": "stimulus", "Rclk": "stimulus", "Vrst": "stimulus"}


def test_continuation_joins_and_control_and_comments_drop():
    lines = known_deck()
    assert [line.text for line in lines if line.text.startswith("xdac")] == ["xdac outp outn\n+    vdda vss pair"]
    texts = "\n".join(line.text for line in lines)
    assert "tran 20p" not in texts and ".control" not in texts and ".end\n" not in texts + "\n"
    assert not any(line.text.lstrip().startswith("*") for line in lines)


def test_subcircuit_lines_are_no_elements():
    lines = known_deck()
    inner = [line for line in lines if line.text.split()[0] in ("Rtop", "Rbottom", ".subckt", ".ends")]
    assert len(inner) == 4 and not any(line.element for line in inner)


def test_missing_include_fails():
    with pytest.raises(MeasureError, match="nothing_here.inc"):
        list(op_check.expand(CASES / "missing_include.sp", PDK))


def test_kit_include_that_does_not_exist_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        op_check.deck_lines(op_check.expand(CASES / "deck.sp", str(tmp_path)))


# ----------------------------------------------------------------------------
# Line orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", op_check.ORDERS)
def test_order_is_the_named_one(order):
    assert first_words(op_check.reorder(known_deck(), order)) == EXPECTED[order]


@pytest.mark.parametrize("order", op_check.ORDERS)
def test_order_keeps_every_line_once_and_others_in_place(order):
    lines = known_deck()
    moved = op_check.reorder(lines, order)
    assert sorted(line.text for line in moved) == sorted(line.text for line in lines)
    assert len(moved) == len(lines)
    for before, after in zip(lines, moved):
        assert before.element == after.element
        if not before.element:
            assert before == after


def test_unknown_order_fails():
    with pytest.raises(MeasureError, match="unknown line order"):
        op_check.reorder(known_deck(), "sideways")


@pytest.mark.skipif(not kit_present(), reason="the kit's standard cells are needed")
@pytest.mark.parametrize("deck", WHOLE_DAC)
def test_whole_dac_decks_change_in_every_order(deck):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = op_check.deck_lines(op_check.expand(ROOT / "benches" / f"{deck}.sp", pdk))
    assert {line.group for line in lines if line.element} == set(op_check.GROUPS)
    natural = [line.text for line in lines]
    for order in op_check.ORDERS[1:]:
        moved = [line.text for line in op_check.reorder(lines, order)]
        assert sorted(moved) == sorted(natural)
        assert moved != natural, order


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log, stepping", [
    ("converged_direct.log",          "direct"),
    ("converged_dynamic_gmin.log",    "dynamic gmin"),
    ("converged_true_gmin.log",       "true gmin"),
    ("converged_source_stepping.log", "source stepping"),
])
def test_converged_logs_give_their_stepping(log, stepping):
    assert op_check.verdict((CASES / log).read_text()) == (True, stepping)


@pytest.mark.parametrize("log", ["failed.log", "transient_op.log", "garbled.log", "empty.log",
                                 "stepping_unfinished.log"])
def test_failed_garbled_or_empty_logs_fail(log):
    assert op_check.verdict((CASES / log).read_text()) == (False, "none")


def test_status_other_than_zero_fails():
    text = (CASES / "converged_direct.log").read_text().replace("op_check_status = 0", "op_check_status = 1")
    assert op_check.verdict(text) == (False, "none")


def test_error_line_fails_a_converged_log():
    text = (CASES / "converged_direct.log").read_text() + "Error: no such vector outn\n"
    assert op_check.verdict(text) == (False, "none")


# ----------------------------------------------------------------------------
# Counts and table
# ----------------------------------------------------------------------------

def test_counts_lines():
    assert op_check.counts_lines([True, False, True, False, True]) == ["op_cases = 5", "op_failures = 2"]
    assert op_check.counts_lines([]) == ["op_cases = 0", "op_failures = 0"]


def fake_run(out, name, converged, counts=True):
    folder = out / "spec" / "op_check" / name
    folder.mkdir(parents=True)
    entries = [{"deck": "glitch", "parameters": {"range_hi": 1}, "variant": f"order {order}",
                "converged": ok, "stepping": "direct" if ok else "none", "seconds": 1.0}
               for order, ok in zip(op_check.ORDERS, converged)]
    (folder / op_check.RECORD).write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    lines = ["case lines"] + (op_check.counts_lines(converged) if counts else [])
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def read_counts(results):
    return dict(line.split(" = ") for line in (results / "counts.txt").read_text().splitlines() if " = " in line)


def test_table_passes_when_every_case_converged(tmp_path):
    fake_run(tmp_path / "out", "tt", [True, True])
    fake_run(tmp_path / "out", "ss_hot", [True])
    assert op_check.table([tmp_path / "out"], tmp_path / "results") == 0
    assert read_counts(tmp_path / "results") == {"op_runs": "2", "op_cases": "3", "op_failures": "0",
                                                 "op_run_problems": "0"}


def test_table_fails_on_a_failed_case(tmp_path):
    fake_run(tmp_path / "out", "tt", [True, False, True])
    assert op_check.table([tmp_path / "out"], tmp_path / "results") == 1
    assert read_counts(tmp_path / "results")["op_failures"] == "1"
    assert "| failed | none |" in (tmp_path / "results" / "table.md").read_text()


def test_table_fails_on_a_run_without_counts(tmp_path):
    fake_run(tmp_path / "out", "tt", [True, True], counts=False)
    assert op_check.table([tmp_path / "out"], tmp_path / "results") == 1
    assert read_counts(tmp_path / "results")["op_run_problems"] == "1"


def test_table_fails_with_no_run(tmp_path):
    (tmp_path / "out").mkdir()
    assert op_check.table([tmp_path / "out"], tmp_path / "results") == 1


# ----------------------------------------------------------------------------
# Cases and parameters
# ----------------------------------------------------------------------------

def row_sets():
    """{bench: [parameter sets]} of the rows that name a whole-DAC deck."""
    files = ["signoff/ratiosteer.limits.toml", "signoff/ratiosteer.toml",
             "signoff/shared/ratiosteer_common.toml", "crossings/crossings.toml"]
    found = {}
    for name in files:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            bench = row["figure"].split(".")[0]
            if bench not in op_check.DECKS:
                continue
            at = row.get("at", {})
            values = [value if isinstance(value, list) else [value] for value in at.values()]
            for combination in itertools.product(*values):
                chosen = dict(zip(at, combination))
                if chosen not in found.setdefault(bench, []):
                    found[bench].append(chosen)
    return found


def test_parameter_table_matches_the_rows():
    rows = row_sets()
    for deck, sets in op_check.DECKS.items():
        key = lambda chosen: sorted(chosen.items())
        assert sorted(sets, key=key) == sorted(rows[deck], key=key), deck


def test_cases_at_tt_have_orders_and_samples():
    cases = op_check.cases_of({"SIGNOFF_CORNER": "tt"})
    sets = sum(len(sets) for sets in op_check.DECKS.values())
    assert len(cases) == sets * len(op_check.ORDERS) + 4
    samples = [case for case in cases if case.sample]
    assert [case.sample for case in samples] == [1, 2, 3, 4]
    assert {case.deck for case in samples} == {"glitch"}


def test_cases_elsewhere_are_natural_only():
    cases = op_check.cases_of({"SIGNOFF_CORNER": "ss_hot"})
    assert {case.order for case in cases} == {"natural"} and not any(case.sample for case in cases)
    assert len(cases) == 8
    assert len(op_check.cases_of({"SIGNOFF_CORNER": "ss_hot", "ORDERS": "1"})) == 32


def test_signoff_parameters_replace_the_table():
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_RANGE_HI": "0.0", "SIGNOFF_DELAY_ON": "0",
               "DECKS": "glitch,settling", "ORDERS": "0", "SAMPLES": "0"}
    cases = op_check.cases_of(environ)
    assert [(case.deck, case.parameters) for case in cases] == [
        ("glitch", {"range_hi": 0, "delay_on": 0}), ("settling", {"range_hi": 0})]


@pytest.mark.parametrize("name, value", [("ORDERS", "2"), ("SAMPLES", "5"), ("DECKS", "glich"),
                                         ("SIGNOFF_RANGE_HI", "high")])
def test_bad_settings_fail(name, value):
    with pytest.raises(MeasureError):
        op_check.cases_of({"SIGNOFF_CORNER": "tt", name: value})


class FakeBench:
    header  = (".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
               ".option seed=1 klu\n.temp 27\n.param vdd=3.3\n.param range_hi=0.0\n")
    netlist = "/run/cells.spice"
    pdk     = PDK


def test_deck_text_of_a_sample():
    case = op_check.Case("glitch", {"range_hi": 0, "delay_on": 1}, sample=3)
    text = op_check.deck_text(FakeBench, case, CASES / "deck.sp")
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "seed=3" in text
    assert ".param range_hi" in text and text.count(".param range_hi") == 1
    assert ".param delay_on=1" in text
    assert text.index(".include /run/cells.spice") < text.index("Vvss")
    assert "optran 1 1 1 0 10u 0\nop\n" in text and text.rstrip().endswith(".end")
