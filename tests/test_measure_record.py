# ============================================================================
# test_measure_record.py   record and event readers of measure
# ============================================================================
import pathlib
import sys

import pytest

# Put the project root on the path, since pytest run by name adds only tests/.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.record import (MeasureError, number, read_events, read_record,
                            segment, trapezoid, window_mean)

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_wrdata_columns_by_name():
    record = read_record(CASES / "measure_wrdata.txt")
    assert record.names == ["time", "v(outp)", "v(outn)", "vd"]
    assert record.time.tolist() == [0.0, 1e-9, 1.5e-9, 4e-9]
    assert record.column("v(outp)") - record.column("v(outn)") == pytest.approx(record.column("vd"))


def test_uneven_steps_integrate_by_trapezoid():
    record = read_record(CASES / "measure_wrdata.txt")
    vd = record.column("vd")
    # -0.1 V for 1 ns, a 0.5 ns ramp averaging zero, then 0.1 V for 2.5 ns.
    assert trapezoid(record.time, vd) == pytest.approx(0.15e-9, rel=1e-12)
    assert window_mean(record.time, vd, 1e-9, 1.5e-9) == pytest.approx(0.0, abs=1e-15)
    assert window_mean(record.time, vd, 1.25e-9, 1.5e-9) == pytest.approx(0.05, rel=1e-12)


def test_segment_interpolates_its_ends():
    record = read_record(CASES / "measure_wrdata.txt")
    ts, vs = segment(record.time, record.column("vd"), 1.25e-9, 3e-9)
    assert ts.tolist() == [1.25e-9, 1.5e-9, 3e-9]
    assert vs == pytest.approx([0.0, 0.1, 0.1])


def test_window_outside_record_fails():
    record = read_record(CASES / "measure_wrdata.txt")
    with pytest.raises(MeasureError, match="outside the record"):
        window_mean(record.time, record.column("vd"), 3.5e-9, 4.5e-9)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column 'v\\(out\\)'"):
        read_record(CASES / "measure_wrdata.txt").column("v(out)")


def test_events_parse_numbers_and_code_lists():
    events = read_events(CASES / "measure_events.txt", ("step_edge", "codes"))
    assert number(events, "step_edge") == 1e-9
    assert events["codes"] == (0, 1023, 511)
    with pytest.raises(MeasureError, match="one number"):
        number(events, "codes")


def test_missing_event_fails():
    with pytest.raises(MeasureError, match="missing carry_edge"):
        read_events(CASES / "measure_events.txt", ("step_edge", "carry_edge"))


@pytest.mark.parametrize("line, text", [("step_edge 1e-9", "cannot parse"), ("step_edge =", "cannot parse"),
                                        ("step_edge = 1e-9 2e-9", "bad value"), ("step_edge = inf", "bad value"),
                                        ("codes = 0,,1", "bad value"), ("= 1e-9", "cannot parse")])
def test_garbled_event_line_fails(tmp_path, line, text):
    path = tmp_path / "events.txt"
    path.write_text(f"period = 1e-08\n{line}\n")
    with pytest.raises(MeasureError, match=text):
        read_events(path)


def test_repeated_event_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("period = 1e-08\nperiod = 2e-08\n")
    with pytest.raises(MeasureError, match="given twice"):
        read_events(path)


@pytest.mark.parametrize("text, message", [("", "empty"), ("time vd\n0 1\n", "too short"),
                                           ("time vd\n0 1\n1e-9 nan\n", "NaN"),
                                           ("time vd\n1e-9 1\n0 1\n", "backwards"),
                                           ("time vd\n0 1\n1e-9 1 2\n", "fields"),
                                           ("vd time\n0 1\n1e-9 1\n", "header"),
                                           ("time vd vd\n0 1 1\n1e-9 1 1\n", "repeated")])
def test_bad_record_fails(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_record(path)
